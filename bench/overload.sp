* Alrivo overload and short of VOUT, held 30 us and released to 5 mA or 10 uA, both modes
* ==================================================================================================
* overload.sp    Short-circuit current and recovery from an overload
* ==================================================================================================
.param mode_on=0 iload_val=5m gover=10

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* The overload is a conductance on VOUT that rises in 1 us at 10 us, stays 30 us and falls to zero
* in 1 us, 10 S for a short and 0.1 S for 10 Ohm. The current load stays at its release value.
vin    vin    0      {vdd}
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
vover  gover  0      pwl(0 0 10u 0 11u {gover} 40u {gover} 41u 0)
vsense vout   vshort 0
bover  vshort 0      i = {v(vshort)*v(gover)}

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

* --------------------------------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------------------------------
set cases = ( sleep_short_5m sleep_short_10u sleep_10ohm_5m sleep_10ohm_10u active_short_5m active_short_10u active_10ohm_5m active_10ohm_10u )
compose modes  values 0  0   0   0   1  1   1   1
compose loads  values 5m 10u 5m  10u 5m 10u 5m  10u
compose gates  values 10 10  0.1 0.1 10 10  0.1 0.1
let k = 0
while k < 8
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  let m = modes[k]
  let l = loads[k]
  let g = gates[k]
  alterparam mode_on = $&m
  alterparam iload_val = $&l
  alterparam gover = $&g
  reset
  save v(vout) v(xdut.xbias.nrs) v(nrep) i(vsense) v(lset)
  tran 20n 160u

  * operating point before the overload
  meas tran vstart find v(vout) at=9u
  meas tran nrsstart find v(xdut.xbias.nrs) at=9u
  meas tran repstart find v(nrep) at=9u
  let ibstart = nrsstart/(3*repstart)
  echo "ibias_start_ua = $&ibstart"
  echo "vout_start = $&vstart"
  if (ibstart < 0.064) | (ibstart > 0.352) | (vstart < 1.17) | (vstart > 1.23)
    echo "error: $case starts with bias $&ibstart uA and output $&vstart V"
  end

  * current into the overload once the output capacitor has emptied into it
  let iout = i(vsense) + v(lset)*(1 - exp(-max(v(vout), 0)/25m))
  meas tran ipeak max iout from=12u to=40u
  let peak = 1e3*ipeak
  echo "overload_{$case}_ma = $&peak"
  if g > 1
    echo "short_ma = $&peak"
  end

  * overshoot after the release, against the final output
  meas tran vpeak max v(vout) from=40u to=160u
  meas tran vfinal find v(vout) at=160u
  let overshoot = 100*(vpeak - vfinal)/vfinal
  let vlo = 0.98*vfinal
  meas tran tback when v(vout)=$&vlo cross=last
  let recover = (tback - 41u)*1e6
  echo "release_{$case}_pct = $&overshoot"
  echo "release_overshoot_pct = $&overshoot"
  echo "recover_{$case}_us = $&recover"

  * final state
  meas tran nrsfinal find v(xdut.xbias.nrs) at=160u
  meas tran repfinal find v(nrep) at=160u
  let ibias = nrsfinal/(3*repfinal)
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vfinal"
  if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
    echo "error: $case ends with bias $&ibias uA and output $&vfinal V"
  end
  let k = k + 1
end
.endc
.end
