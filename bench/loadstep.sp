* Alrivo load steps with 1 us edges, from 0.1 mA, no load and 10 uA in active, 10 uA in sleep
* ==================================================================================================
* loadstep.sp    Undershoot, release overshoot and settling for load steps
* ==================================================================================================
.param mode_on=1 ilow=100u ihigh=5m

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
vload  lset   0      pwl(0 {ilow} 10u {ilow} 11u {ihigh} 40u {ihigh} 41u {ilow})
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
set wr_singlescale
set wr_vecnames

* --------------------------------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------------------------------
* The first case is the specification's 0.1 to 5 mA step and also prints undershoot_mv.
set cases = ( active_100u active_0 active_10u sleep_10u )
compose modes values 1    1 1   0
compose lows  values 100u 0 10u 10u
compose highs values 5m   5m 5m 200u
let k = 0
while k < 4
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  let m = modes[k]
  let lo = lows[k]
  let hi = highs[k]
  alterparam mode_on = $&m
  alterparam ilow = $&lo
  alterparam ihigh = $&hi
  reset
  save v(vout) v(xdut.xbias.nrs) v(nrep) v(lset)
  tran 10n 70u
  * operating point before the first event
  meas tran vstart find v(vout) at=9u
  meas tran nrsstart find v(xdut.xbias.nrs) at=9u
  meas tran repstart find v(nrep) at=9u
  let ibstart = nrsstart/(3*repstart)
  echo "ibias_start_ua = $&ibstart"
  echo "vout_start = $&vstart"
  if (ibstart < 0.064) | (ibstart > 0.352) | (vstart < 1.17) | (vstart > 1.23)
    echo "error: load step $case starts with bias $&ibstart uA and output $&vstart V"
  end

  meas tran vbefore find v(vout) at=10u
  meas tran vhigh find v(vout) at=40u
  meas tran vmin min v(vout) from=10u to=40u
  meas tran vmax max v(vout) from=40u to=70u
  meas tran vfinal find v(vout) at=70u
  meas tran nrsfinal find v(xdut.xbias.nrs) at=70u
  meas tran repfinal find v(nrep) at=70u
  let undershoot = (vbefore - vmin)*1e3
  let overshoot = (vmax - vfinal)*1e3

  * settling to 1 %: the last time outside the band after each edge
  let outhigh = (abs(v(vout) - vhigh) gt 0.01*vhigh)*(time gt 10u)*(time lt 40u)*time
  let outlow = (abs(v(vout) - vfinal) gt 0.01*vfinal)*(time gt 40u)*time
  let settlerise = (vecmax(outhigh) - 10u)*1e6
  let settlefall = (vecmax(outlow) - 40u)*1e6
  if vecmax(outhigh) = 0
    let settlerise = 0
  end
  if vecmax(outlow) = 0
    let settlefall = 0
  end

  let ibias = nrsfinal/(3*repfinal)
  if k = 0
    echo "undershoot_mv = $&undershoot"
  end
  echo "undershoot_{$case}_mv = $&undershoot"
  echo "release_{$case}_mv = $&overshoot"
  echo "settle_rise_{$case}_us = $&settlerise"
  echo "settle_fall_{$case}_us = $&settlefall"
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vfinal"
  if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
    echo "error: load step $case ends with bias $&ibias uA and output $&vfinal V"
  end

  * curve of the specification's step
  * The undershoot lasts less than a microsecond, which a uniform grid of a few hundred points
  * would clip. A point is kept for every 1 mV of VOUT or tenth of the step, and every 0.5 us.
  if k = 0
    let vstep = v(vout)
    let istep = v(lset)
    let npoint = length(time)
    let tkeep = vector(npoint)
    let vkeep = vector(npoint)
    let ikeep = vector(npoint)
    let nkeep = 0
    let last = 0
    let i = 0
    while i < npoint
      if (i = 0) | (i = npoint - 1) | (abs(vstep[i] - vstep[last]) > 1m) | (abs(istep[i] - istep[last]) > 0.1*(hi - lo)) | (time[i] - time[last] > 0.5u)
        let tkeep[nkeep] = time[i]
        let vkeep[nkeep] = vstep[i]
        let ikeep[nkeep] = istep[i]
        let nkeep = nkeep + 1
        let last = i
      end
      let i = i + 1
    end
    set step_plot = $curplot
    setplot new
    let time = {$step_plot}.tkeep[0,{$step_plot}.nkeep - 1]
    let vout = {$step_plot}.vkeep[0,{$step_plot}.nkeep - 1]
    let iload = {$step_plot}.ikeep[0,{$step_plot}.nkeep - 1]
    setscale time
    wrdata curve_loadstep_{$case}.txt vout iload
    setplot $step_plot
  end
  let k = k + 1
end
.endc
.end
