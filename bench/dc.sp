* Alrivo DC regulation over load, both modes
* ==================================================================================================
* dc.sp    Output voltage over each mode's load range
* ==================================================================================================
.param mode_on=0 lstart=10u lstop=200u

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
vload  lset   0      pwl(0 {lstart} 20u {lstart} 420u {lstop})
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

* Each mode's load range is swept by a ramp over 400 us, slow enough that the output stays within
* about 0.3 mV of its DC value. A DC sweep would need Newton's method from point to point, which the
* lockout's and the limit's idle nodes defeat (Alrivo design failures, section 28).
set modes = ( sleep active )
compose stops values 200u 5m
let k = 0
while k < 2
  let kk = k + 1
  set idx = "$&kk"
  set mode = $modes[$idx]
  let lstop = stops[k]
  alterparam mode_on = $&k
  alterparam lstop = $&lstop
  reset
  save v(vout) v(lset) v(xdut.tail) v(xdut.ta) v(xdut.split) v(xdut.gate) v(xdut.xbias.nrs) v(nrep)
  tran 0.5u 420u
  let inside = time ge 20u
  let outside = 1 - inside
  let vlow = vecmin(v(vout) + 10*outside)
  let vhigh = vecmax(v(vout) - 10*outside)
  let tail = min(vecmin(v(xdut.tail) + 10*outside), vecmin(v(xdut.ta) + 10*outside))
  let m4b = vecmin(v(xdut.split) - v(xdut.gate) + 10*outside)
  meas tran nrsstart find v(xdut.xbias.nrs) at=10u
  meas tran repstart find v(nrep) at=10u
  let ibias = nrsstart/(3*repstart)
  set vlow_{$mode} = "$&vlow"
  set vhigh_{$mode} = "$&vhigh"
  set tail_{$mode} = "$&tail"
  set m4b_{$mode} = "$&m4b"
  set ib_{$mode} = "$&ibias"

  * curve against the load on 201 points
  set ramp_plot = $curplot
  setplot new
  set curve_plot = $curplot
  compose time start=20u stop=420u lin=201
  setscale time
  let load = interpolate({$ramp_plot}.v(lset))
  let vout = interpolate({$ramp_plot}.v(vout))
  setscale load
  wrdata curve_dc_{$mode}.txt vout
  setplot $ramp_plot
  let k = k + 1
end

* figures
let vout_min = min($vlow_sleep, $vlow_active)
let vout_max = max($vhigh_sleep, $vhigh_active)
let tail_vds_mv = 1e3 * min($tail_sleep, $tail_active)
let mirror_vsd_mv = 1e3 * min($m4b_sleep, $m4b_active)
let ib_sleep = $ib_sleep
let ib_active = $ib_active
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
