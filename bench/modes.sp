* Alrivo enable and mode changes at 100 uA and 10 uA
* ==================================================================================================
* modes.sp    Shutdown current, enable time and mode-change glitch
* ==================================================================================================

* --------------------------------------------------------------------------------------------------
* Sequence
* --------------------------------------------------------------------------------------------------
* VIN ramps in 10 us with EN low. EN rises at 60 us, the 100 uA load starts at 120 us, MODE goes
* to active at 160 us and back to sleep at 220 us. The load falls to 10 uA at 260 us, and MODE
* goes to active at 300 us and back to sleep at 360 us. Edges are 1 us through 10 kOhm.
vin    vin    0      pwl(0 0 10u {vdd})
ven    enx    0      pwl(0 0 60u 0 61u {vdd})
ren    enx    en     10k
vmode  modex  0      pwl(0 0 160u 0 161u {vdd} 220u {vdd} 221u 0 300u 0 301u {vdd} 360u {vdd} 361u 0)
rmode  modex  mode   10k
vref   vrefx  0      1.0
rref   vrefx  vref   20k
* The load is a current sink that needs about 0.1 V, as a real one does, so that no operating
* point or start of a run can hold VOUT below VSS.
vload  lset   0      pwl(0 0 120u 0 121u 100u 260u 100u 261u 10u)
bload  vout   0      i = v(lset)*(1 - exp(-max(v(vout), 0)/25m))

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
save v(vout) v(xdut.xbias.nrs) v(nrep) i(vin)
tran 20n 420u uic

* shutdown current with EN low
meas tran ioff avg i(vin) from=40u to=60u
let shutdown = -ioff*1e9
echo "shutdown_na = $&shutdown"

* enable time from the EN edge to 98 % of the output
meas tran von find v(vout) at=119u
let v98 = 0.98*von
meas tran t98 when v(vout)=$&v98 rise=1
let enable = (t98 - 60.5u)*1e6
meas tran venpeak max v(vout) from=60u to=119u
let enable_overshoot = 100*(venpeak - von)/von
echo "enable_us = $&enable"
echo "enable_overshoot_pct = $&enable_overshoot"

* mode-change glitches at 100 uA
meas tran vsleep find v(vout) at=159u
meas tran vlow1 min v(vout) from=159u to=200u
meas tran vhigh1 max v(vout) from=159u to=200u
meas tran vactive find v(vout) at=219u
meas tran vlow2 min v(vout) from=219u to=259u
meas tran vhigh2 max v(vout) from=219u to=259u
let glitch_active = 1e3*max(vsleep - vlow1, vhigh1 - vsleep)
let glitch_sleep = 1e3*max(vactive - vlow2, vhigh2 - vactive)
echo "glitch_to_active_mv = $&glitch_active"
echo "glitch_to_sleep_mv = $&glitch_sleep"

* mode-change glitches at 10 uA
meas tran vsleep3 find v(vout) at=299u
meas tran vlow3 min v(vout) from=299u to=340u
meas tran vhigh3 max v(vout) from=299u to=340u
meas tran vactive4 find v(vout) at=359u
meas tran vlow4 min v(vout) from=359u to=420u
meas tran vhigh4 max v(vout) from=359u to=420u
let glitch_active_10u = 1e3*max(vsleep3 - vlow3, vhigh3 - vsleep3)
let glitch_sleep_10u = 1e3*max(vactive4 - vlow4, vhigh4 - vactive4)
echo "glitch_to_active_10u_mv = $&glitch_active_10u"
echo "glitch_to_sleep_10u_mv = $&glitch_sleep_10u"

* final state
meas tran vfinal find v(vout) at=420u
meas tran nrsfinal find v(xdut.xbias.nrs) at=420u
meas tran repfinal find v(nrep) at=420u
let ibias = nrsfinal/(3*repfinal)
echo "ibias_ua = $&ibias"
echo "vout_end = $&vfinal"
if (ibias < 0.064) | (ibias > 0.352) | (vfinal < 1.17) | (vfinal > 1.23)
  echo "error: modes run ends with bias $&ibias uA and output $&vfinal V"
end
.endc
.end
