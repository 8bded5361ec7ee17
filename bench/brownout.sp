* Alrivo brown-out, VIN dips to 0.8 V, to 0.3 V and to just below the lockout for 30 us, no load, both modes
* ==================================================================================================
* brownout.sp    Output overshoot when VIN returns from a dip
* ==================================================================================================
.param mode_on=0 vedge=1.0 ramp=0

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
* With ramp = 1, VIN falls from VDD to 1.45 V in 1 us and then at 1.2 V/ms to 1.0 V, which finds the
* falling threshold of the lockout. With ramp = 0, VIN dips to 0.8 V at 40 us, to 0.3 V at 190 us
* and to vedge at 340 us, each for 30 us with 1 us edges. EN is tied to VIN, MODE to VIN or VSS,
* both through 10 kOhm.
* The two sources add, and ramp chooses which of them moves.
vdip   vin    vmid   pwl(0 {(1-ramp)*vdd} 40u {(1-ramp)*vdd} 41u {(1-ramp)*0.8} 71u {(1-ramp)*0.8} 72u {(1-ramp)*vdd}
+                        190u {(1-ramp)*vdd} 191u {(1-ramp)*0.3} 221u {(1-ramp)*0.3} 222u {(1-ramp)*vdd}
+                        340u {(1-ramp)*vdd} 341u {(1-ramp)*vedge} 371u {(1-ramp)*vedge} 372u {(1-ramp)*vdd})
vramp  vmid   0      pwl(0 {ramp*vdd} 10u {ramp*vdd} 11u {ramp*1.45} 386u {ramp*1.0})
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

* Regulation, with the lockout released.
.nodeset v(vout)=1.2 v(xdut.vrefi)=1.0 v(xdut.vrefs)=1.0 v(xdut.rst)=0 v(xdut.xuvlo.dly)={vdd}
+ v(xdut.xuvlo.uvh)=0 v(xdut.xuvlo.parkb)={vdd} v(xdut.xuvlo.park)=0 v(xdut.xuvlo.rl)=0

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

  * falling threshold of the lockout on a slow ramp
  alterparam ramp = 1
  reset
  save v(vin) v(xdut.xuvlo.uvh)
  tran 100n 386u
  meas tran tedge when v(xdut.xuvlo.uvh)=0.5*v(vin) rise=1 from=12u
  meas tran vfall find v(vin) at=tedge
  let edge = vfall - 0.02
  echo "brownout_{$mode}_edge_v = $&edge"
  alterparam vedge = $&edge

  * the three dips
  alterparam ramp = 0
  reset
  save v(vout) v(xdut.xbias.nrs) v(nrep)
  tran 20n 500u

  meas tran vstart find v(vout) at=39u
  meas tran nrsstart find v(xdut.xbias.nrs) at=39u
  meas tran repstart find v(nrep) at=39u
  let ibstart = nrsstart/(3*repstart)
  echo "ibias_start_ua = $&ibstart"
  echo "vout_start = $&vstart"
  if (ibstart < 0.064) | (ibstart > 0.352) | (vstart < 1.17) | (vstart > 1.23)
    echo "error: $mode brown-out starts with bias $&ibstart uA and output $&vstart V"
  end

  * each dip against the output settled before the next one
  meas tran vpeak1 max v(vout) from=72u to=190u
  meas tran vset1 find v(vout) at=189u
  meas tran vpeak2 max v(vout) from=222u to=340u
  meas tran vset2 find v(vout) at=339u
  meas tran vpeak3 max v(vout) from=372u to=500u
  meas tran vfinal find v(vout) at=500u
  let over1 = 100*(vpeak1 - vset1)/vset1
  let over2 = 100*(vpeak2 - vset2)/vset2
  let over3 = 100*(vpeak3 - vfinal)/vfinal
  echo "brownout_{$mode}_overshoot_pct = $&over1"
  echo "brownout_{$mode}_deep_overshoot_pct = $&over2"
  echo "brownout_{$mode}_edge_overshoot_pct = $&over3"
  echo "brownout_overshoot_pct = $&over1"
  echo "brownout_overshoot_pct = $&over2"
  echo "brownout_overshoot_pct = $&over3"
  let vlo = 0.98*vset1
  meas tran tback when v(vout)=$&vlo cross=last from=72u to=189u
  let recover = (tback - 72u)*1e6
  echo "brownout_{$mode}_recover_us = $&recover"

  * final state
  meas tran nrsfinal find v(xdut.xbias.nrs) at=500u
  meas tran repfinal find v(nrep) at=500u
  let ibias = nrsfinal/(3*repfinal)
  echo "ibias_ua = $&ibias"
  echo "vout_end = $&vfinal"
  if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
    echo "error: $mode brown-out ends with bias $&ibias uA and output $&vfinal V"
  end
  if (vset1 < 1.17) | (vset2 < 1.17)
    echo "error: $mode output not back in regulation before the next dip"
  end
  let k = k + 1
end
.endc
.end
