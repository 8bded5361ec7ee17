* Alrivo under-voltage lockout thresholds on a slow VIN ramp, both modes
* ==================================================================================================
* uvlo.sp    Rising and falling thresholds and hysteresis of the lockout
* ==================================================================================================
.param mode_on=0
.param vtop={min(vdd, 1.8)} ttop={10u + (vtop - 0.6)/1.2k} tend={10u + 2*(vtop - 0.6)/1.2k}

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* VIN rises to 0.6 V in 10 us, then at 1.2 V/ms to 1.8 V, or to VDD where it is lower, and back to
* 0.6 V. EN is tied to VIN, MODE to VIN or VSS, both through 10 kOhm.
vin    vin    0      pwl(0 0 10u 0.6 {ttop} {vtop} {tend} 0.6)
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
set modes = ( sleep active )
let k = 0
while k < 2
  let kk = k + 1
  set idx = "$&kk"
  set mode = $modes[$idx]
  alterparam mode_on = $&k
  reset
  save v(vin) v(vout) v(xdut.xuvlo.uvh) v(xdut.xbias.nrs) v(nrep)
  tran 200n 2010u uic
  meas tran tmid when v(vin)=1.55 fall=1

  * thresholds where UV crosses half of VIN, after the start-up transient
  meas tran trise when v(xdut.xuvlo.uvh)=0.5*v(vin) fall=1 from=100u
  meas tran tfall when v(xdut.xuvlo.uvh)=0.5*v(vin) rise=1 from=$&tmid
  meas tran vrise find v(vin) at=trise
  meas tran vfall find v(vin) at=tfall
  let hyst = 1e3*(vrise - vfall)
  echo "uvlo_rise_{$mode}_v = $&vrise"
  echo "uvlo_fall_{$mode}_v = $&vfall"
  echo "uvlo_rise_v = $&vrise"
  echo "uvlo_fall_v = $&vfall"
  echo "uvlo_hyst_mv = $&hyst"

  * every change of UV from 100 us on, which must be one each way
  let high = v(xdut.xuvlo.uvh) gt 0.5*v(vin)
  let npt = length(high)
  let edges = 0
  let i = 1
  while i < npt
    if (time[i] > 100u) & (high[i] ne high[i-1])
      let edges = edges + 1
    end
    let i = i + 1
  end
  echo "uvlo_edges = $&edges"

  * output while the lockout holds, and where VIN passes 1.55 V on its way down
  meas tran vparked max v(vout) from=100u to=trise
  meas tran vtop find v(vout) at=$&tmid
  meas tran nrstop find v(xdut.xbias.nrs) at=$&tmid
  meas tran reptop find v(nrep) at=$&tmid
  let ibias = nrstop/(3*reptop)
  let parked = 1e3*vparked
  echo "uvlo_parked_{$mode}_mv = $&parked"
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vtop"
  if (ibias < 0.064) | (ibias > 0.352) | (vtop < 1.17) | (vtop > 1.23)
    echo "error: $mode ramp reaches its top with bias $&ibias uA and output $&vtop V"
  end
  let k = k + 1
end
.endc
.end
