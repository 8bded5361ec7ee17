* Alrivo start-up from a 10 us VIN ramp, no load, both modes
* ==================================================================================================
* startup.sp    Settling time and overshoot after a VIN ramp
* ==================================================================================================
.param mode_on=0

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* EN is tied to VIN, MODE to VIN or VSS, both through 10 kOhm. VREF is present from the start.
vin    vin    0      pwl(0 0 10u {vdd})
ren    vin    en     10k
emode  modex  0      vin    0      {mode_on}
rmode  modex  mode   10k
vref   vrefx  0      1.0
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

  * curve on a 0.5 us grid
  set ramp_plot = $curplot
  setplot new
  compose time start=0 stop=100u lin=201
  setscale time
  let vin = interpolate({$ramp_plot}.v(vin))
  let vout = interpolate({$ramp_plot}.v(vout))
  wrdata curve_startup_{$mode}.txt vin vout
  setplot $ramp_plot
  let k = k + 1
end
.endc
.end
