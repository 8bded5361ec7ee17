* Alrivo DC regulation over load, both modes
* ==================================================================================================
* dc.sp    Output voltage over each mode's load range
* ==================================================================================================
.param mode_on=0

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
vin    vin    0      {vdd}
ven    enx    0      {vdd}
ren    enx    en     10k
vmode  modex  0      {mode_on*vdd}
rmode  modex  mode   10k
vref   vrefx  0      1.0
rref   vrefx  vref   20k
* The load is a current sink that needs about 0.1 V, as a real one does, so that no operating
* point or start of a run can hold VOUT below VSS.
vload  lset   0      10u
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
* One unit of the core resistor, fed 1 uA, gives the sheet resistance at this corner, so the
* core current is V(NRS) over three units.
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* sleep, 10 to 200 uA
alterparam mode_on = 0
reset
dc vload 10u 200u 10u
let ibias_sleep = v(xdut.xbias.nrs) / (3 * v(nrep))
let vlow_sleep  = vecmin(v(vout))
let vhigh_sleep = vecmax(v(vout))
let tail_sleep  = min(vecmin(v(xdut.tail)), vecmin(v(xdut.ta)))
let m4b_sleep   = vecmin(v(xdut.split) - v(xdut.gate))
set sleep_plot = $curplot
wrdata curve_dc_sleep.txt v(vout)

* active, 10 uA to 5 mA
alterparam mode_on = 1
reset
dc vload 10u 5m 50u
let ibias_active = v(xdut.xbias.nrs) / (3 * v(nrep))
let vlow_active  = vecmin(v(vout))
let vhigh_active = vecmax(v(vout))
let tail_active  = min(vecmin(v(xdut.tail)), vecmin(v(xdut.ta)))
let m4b_active   = vecmin(v(xdut.split) - v(xdut.gate))
wrdata curve_dc_active.txt v(vout)

* figures
let vout_min = min({$sleep_plot}.vlow_sleep, vlow_active)
let vout_max = max({$sleep_plot}.vhigh_sleep, vhigh_active)
let tail_vds_mv = 1e3 * min({$sleep_plot}.tail_sleep, tail_active)
let mirror_vsd_mv = 1e3 * min({$sleep_plot}.m4b_sleep, m4b_active)
let ib_sleep = {$sleep_plot}.ibias_sleep[0]
let ib_active = ibias_active[0]
let ib_min = min(ib_sleep, ib_active)
let ib_max = max(ib_sleep, ib_active)
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
echo "tail_vds_mv = $&tail_vds_mv"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "ibias_ua = $&ib_sleep"
echo "ibias_ua = $&ib_active"

* a dead or runaway bias voids every figure above
if (ib_min < 0.064) | (ib_max > 0.352)
  echo "error: bias current $&ib_min to $&ib_max uA, outside 0.064 to 0.352 uA"
end
.endc
.end
