* Alrivo line step of 0.3 V in 1 us at full load, both modes
* ==================================================================================================
* linestep.sp    Output excursion for VIN steps while regulating
* ==================================================================================================
.param mode_on=0 iload_val=200u
.param vstep={vdd < 3 ? 0.3 : -0.3}

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* VIN moves 0.3 V toward the middle of its range at 20 us and back at 60 us, with 1 us edges.
vin    vin    0      pwl(0 {vdd} 20u {vdd} 21u {vdd+vstep} 60u {vdd+vstep} 61u {vdd})
ven    enx    0      {vdd}
ren    enx    en     10k
vmode  modex  0      {mode_on*vdd}
rmode  modex  mode   10k
vref   vrefx  0      1.0
rref   vrefx  vref   20k
* The load is a current sink that needs about 0.1 V, as a real one does, so that no operating
* point or start of a run can hold VOUT below VSS.
vload  lset   0      {iload_val}
bload  vout   0      i = v(lset)*(1 - exp(-max(v(vout), 0)/25m))

* --------------------------------------------------------------------------------------------------
* Regulator
* --------------------------------------------------------------------------------------------------
.include ../netlist/alrivo_ldo.spice
xdut   vin    vout   0      vref   en     mode          alrivo_ldo

* Regulation, with the lockout released and the limit idle.
.nodeset v(vout)=1.2 v(xdut.vrefi)=1.0 v(xdut.vrefs)=1.0 v(xdut.rst)=0 v(xdut.xuvlo.dly)={vdd}
+ v(xdut.xuvlo.uvh)=0 v(xdut.xuvlo.parkb)={vdd} v(xdut.xuvlo.park)=0 v(xdut.xuvlo.rl)=0

* --------------------------------------------------------------------------------------------------
* Bias current replica
* --------------------------------------------------------------------------------------------------
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit
set names = ( sleep_200u active_5m )
compose modes values 0 1
compose loads values 200u 5m
let k = 0
while k < 2
  let kk = k + 1
  set idx = "$&kk"
  set name = $names[$idx]
  let m = modes[k]
  let l = loads[k]
  alterparam mode_on = $&m
  alterparam iload_val = $&l
  reset
  save v(vout) v(xdut.xbias.nrs) v(nrep)
  tran 10n 100u

  * operating point before the first event
  meas tran vstart find v(vout) at=19u
  meas tran nrsstart find v(xdut.xbias.nrs) at=19u
  meas tran repstart find v(nrep) at=19u
  let ibstart = nrsstart/(3*repstart)
  echo "ibias_start_ua = $&ibstart"
  echo "vout_start = $&vstart"
  if (ibstart < 0.064) | (ibstart > 0.352) | (vstart < 1.17) | (vstart > 1.23)
    echo "error: $name line step starts with bias $&ibstart uA and output $&vstart V"
  end

  * excursion from the settled output around each edge
  meas tran vsettled find v(vout) at=19u
  meas tran vlow1 min v(vout) from=19u to=59u
  meas tran vhigh1 max v(vout) from=19u to=59u
  meas tran vlow2 min v(vout) from=59u to=100u
  meas tran vhigh2 max v(vout) from=59u to=100u
  let excursion = 1e3*max(max(vsettled - vlow1, vhigh1 - vsettled), max(vsettled - vlow2, vhigh2 - vsettled))
  echo "line_{$name}_mv = $&excursion"
  echo "line_mv = $&excursion"

  * final state
  meas tran vfinal find v(vout) at=100u
  meas tran nrsfinal find v(xdut.xbias.nrs) at=100u
  meas tran repfinal find v(nrep) at=100u
  let ibias = nrsfinal/(3*repfinal)
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vfinal"
  if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
    echo "error: $name line step ends with bias $&ibias uA and output $&vfinal V"
  end
  let k = k + 1
end
.endc
.end
