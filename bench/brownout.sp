* Alrivo brown-out, VIN dips to 0.8 V for 30 us and returns, no load, both modes
* ==================================================================================================
* brownout.sp    Output overshoot when VIN returns from below the dropout
* ==================================================================================================
.param mode_on=0

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* EN is tied to VIN, MODE to VIN or VSS, both through 10 kOhm. VIN falls and returns in 1 us.
vin    vin    0      pwl(0 {vdd} 40u {vdd} 41u 0.8 71u 0.8 72u {vdd})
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
  save v(vout) v(xdut.xbias.nrs) v(nrep)
  tran 20n 170u
  meas tran vbefore find v(vout) at=40u
  meas tran vdip min v(vout) from=41u to=72u
  meas tran vpeak max v(vout) from=72u to=170u
  meas tran vfinal find v(vout) at=170u
  meas tran nrsfinal find v(xdut.xbias.nrs) at=170u
  meas tran repfinal find v(nrep) at=170u
  let ibias = nrsfinal/(3*repfinal)
  let overshoot = 100*(vpeak - vfinal)/vfinal
  let vlo = 0.98*vfinal
  meas tran tback when v(vout)=$&vlo cross=last
  let recover = (tback - 72u)*1e6
  echo "brownout_{$mode}_overshoot_pct = $&overshoot"
  echo "brownout_{$mode}_recover_us = $&recover"
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vfinal"
  if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
    echo "error: $mode brown-out ends with bias $&ibias uA and output $&vfinal V"
  end
  let k = k + 1
end
.endc
.end
