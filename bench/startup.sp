* Alrivo start-up from a 10 us VIN ramp, no load, both modes, with VREF present and held at 0 V
* ==================================================================================================
* startup.sp    Settling time and overshoot after a VIN ramp
* ==================================================================================================
.param mode_on=0 vref_val=1.0

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* EN is tied to VIN, MODE to VIN or VSS, both through 10 kOhm. VREF is present from the start, or
* held at 0 V in the last run of each mode.
vin    vin    0      pwl(0 0 10u {vdd})
ren    vin    en     10k
emode  modex  0      vin    0      {mode_on}
rmode  modex  mode   10k
vref   vrefx  0      {vref_val}
rref   vrefx  vref   20k

* --------------------------------------------------------------------------------------------------
* Regulator
* --------------------------------------------------------------------------------------------------
.include ../netlist/alrivo_ldo.spice
xdut   vin    vout   0      vref   en     mode          alrivo_ldo

* --------------------------------------------------------------------------------------------------
* Bias current replica
* --------------------------------------------------------------------------------------------------
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set modes = ( sleep active )
let k = 0
while k < 2
  let kk = k + 1
  set idx = "$&kk"
  set mode = $modes[$idx]
  alterparam mode_on = $&k
  reset
  save v(vout) v(xdut.xbias.nrs) v(nrep) v(vin)
  tran 20n 100u uic

  * final values
  meas tran vfinal find v(vout) at=100u
  meas tran nrsfinal find v(xdut.xbias.nrs) at=100u
  meas tran repfinal find v(nrep) at=100u
  let ibias = nrsfinal/(3*repfinal)

  * settling into +-2 % from the start of the ramp
  let vlo = 0.98*vfinal
  let vhi = 1.02*vfinal
  meas tran vpeak max v(vout)
  meas tran tlow when v(vout)=$&vlo cross=last
  let thigh = 0
  if vpeak > vhi
    meas tran thigh2 when v(vout)=$&vhi cross=last
    let thigh = thigh2
  end
  let settle = max(tlow, thigh)*1e6
  let overshoot = 100*(vpeak - vfinal)/vfinal
  echo "settle_{$mode}_us = $&settle"
  echo "overshoot_{$mode}_pct = $&overshoot"
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vfinal"

  * a dead bias or a lost output voids every figure
  if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
    echo "error: $mode start-up ends with bias $&ibias uA and output $&vfinal V"
  end

  * largest fall of the output below its running peak before it settles
  let vstart = v(vout)
  let npt = length(vstart)
  let vtop = vstart[0]
  let fall = 0
  let i = 1
  while i < npt
    if time[i] > settle*1u
      break
    end
    if vstart[i] > vtop
      let vtop = vstart[i]
    end
    if vtop - vstart[i] > fall
      let fall = vtop - vstart[i]
    end
    let i = i + 1
  end
  let fall = 1e3*fall
  echo "fall_{$mode}_mv = $&fall"
  echo "fall_mv = $&fall"

  * curve on a 0.5 us grid
  set ramp_plot = $curplot
  setplot new
  compose time start=0 stop=100u lin=201
  setscale time
  let vin = interpolate({$ramp_plot}.v(vin))
  let vout = interpolate({$ramp_plot}.v(vout))
  wrdata curve_startup_{$mode}.txt vin vout
  setplot $ramp_plot

  * the same ramp with VREF held at 0 V, where the output must stay at VSS
  alterparam vref_val = 0
  reset
  save v(vout)
  tran 20n 100u uic
  meas tran vabsent max v(vout)
  let absent = 1e3*vabsent
  echo "vref_absent_{$mode}_mv = $&absent"
  echo "vref_absent_mv = $&absent"
  alterparam vref_val = 1.0
  let k = k + 1
end
.endc
.end
