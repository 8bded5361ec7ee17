* Alrivo output noise, active mode, 10 uA and 5 mA
* ==================================================================================================
* noise.sp    Output noise from 10 Hz to 100 kHz
* ==================================================================================================
.param iload_val=10u

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* The 20 kOhm reference source is part of the noise, as in the application.
vin    vin    0      dc {vdd} ac 1
ven    enx    0      {vdd}
ren    enx    en     10k
vmode  modex  0      {vdd}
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

* The operating point has other solutions, with the start-up latch set or the lockout holding
* GATE, and gmin stepping has been seen to land on them. The configuration therefore finds it by a
* 200 us transient from power-up (optran), which ends in regulation as every transient bench does,
* and the node set names that state.
.nodeset v(vout)=1.2 v(xdut.vrefi)=1.0 v(xdut.vrefs)=1.0 v(xdut.rst)=0 v(xdut.xuvlo.dly)={vdd}
+ v(xdut.xuvlo.uvh)=0 v(xdut.xuvlo.parkb)={vdd} v(xdut.xuvlo.park)=0 v(xdut.xuvlo.rl)=0

* --------------------------------------------------------------------------------------------------
* Bias current replica
* --------------------------------------------------------------------------------------------------
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set loads = ( 10u 5m )
set names = ( load_10u load_5m )
let worst = 0
let k = 0
while k < 2
  let kk = k + 1
  set idx = "$&kk"
  set load = $loads[$idx]
  set name = $names[$idx]
  alterparam iload_val = $load
  reset
  op
  let ibias = v(xdut.xbias.nrs)/(3*v(nrep))
  let vout_op = v(vout)
  set ibias_ua = "$&ibias"
  set vout_v = "$&v(vout)"
  if (ibias < 0.064) | (ibias > 0.352) | (vout_op < 1.17) | (vout_op > 1.23)
    echo "error: operating point with bias $&ibias uA and output $&vout_op V"
  end
  noise v(vout) vin dec 20 10 100k
  let vn = onoise_total*1e6
  echo "vn_{$name}_uvrms = $&vn"
  echo "ibias_ua = $ibias_ua"
  echo "vout_end = $vout_v"
  let worst = max(worst, vn)

  * density, from the spectrum plot made just before the totals
  set total_plot = $curplot
  setplot previous
  wrdata curve_noise_{$name}.txt onoise_spectrum
  setplot $total_plot
  let k = k + 1
end
echo "vn_uvrms = $&worst"
.endc
.end
