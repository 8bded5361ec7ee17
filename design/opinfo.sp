* Alrivo operating points of the amplifier and pass device, and the loop's poles
* ==================================================================================================
* opinfo.sp    gm, ID and capacitances behind the loop equations
* ==================================================================================================
.param mode_on=0 iload_val=10u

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
vload  lset   0      {iload_val}
bload  vout   0      i = v(lset)*(1 - exp(-max(v(vout), 0)/25m))

* --------------------------------------------------------------------------------------------------
* Regulator, loop opened at FB
* --------------------------------------------------------------------------------------------------
xbias  vin    0      en     mode   ib     vout   rst    vbn                           alrivo_bias
xss    0      vrefs  vrefi  rst    gate   vout   ib                                   alrivo_ss
xea    vin    0      ib     vrefi  fbea   vout   gate   d1    ta    tail  split mode  alrivo_ea
xast   vin    0      ib     d1     ta     tail   split  vout  gate  mode              alrivo_assist
xpass  vin    gate   vout   en     ns                                                 alrivo_pass
xfb    vout   fbdiv  0                                                                alrivo_fb
xcout  vout   0                                                                       alrivo_cout
xilim  vin    0      gate   vout   ns     fbdiv  vrefi  split vbn   lim               alrivo_ilim
xuvlo  vin    0      vbn    vref   vrefs  vrefi  gate   vout  rst   lim               alrivo_uvlo
vprobe fbea   fbdiv  dc 0 ac 0
iprobe 0      fbea   dc 0 ac 0
.nodeset v(vout)=1.2 v(vrefi)=1.0 v(vrefs)=1.0 v(rst)=0 v(xuvlo.dly)={vdd} v(xuvlo.uvh)=0
+ v(xuvlo.parkb)={vdd} v(xuvlo.park)=0 v(xuvlo.rl)=0

.control
set noaskquit
set cases = ( sleep_10u sleep_200u active_10u active_5m )
compose modes values 0   0    1   1
compose loads values 10u 200u 10u 5m
let k = 0
while k < 4
  let m = modes[k]
  let l = loads[k]
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  alterparam mode_on = $&m
  alterparam iload_val = $&l
  reset
  op

  * ------------------------------------------------------------------------------------------------
  * Devices
  * ------------------------------------------------------------------------------------------------
  let gm1 = @n.xea.xm1.nsg13_hv_nmos[gm]
  let id1 = @n.xea.xm1.nsg13_hv_nmos[ids]
  let gm3b = @n.xea.xm3b.nsg13_hv_pmos[gm]
  let id3b = abs(@n.xea.xm3b.nsg13_hv_pmos[ids])
  let gm4b = @n.xea.xm4b.nsg13_hv_pmos[gm]
  let gms4b = @n.xea.xm4b.nsg13_hv_pmos[gm] + @n.xea.xm4b.nsg13_hv_pmos[gmb] + @n.xea.xm4b.nsg13_hv_pmos[gds]
  let id4b = abs(@n.xea.xm4b.nsg13_hv_pmos[ids])
  let gt4t = @n.xea.xm4t.nsg13_hv_pmos[gds]
  let gmp = 20*@n.xpass.xp01.nsg13_hv_pmos[gm]
  let idp = 20*abs(@n.xpass.xp01.nsg13_hv_pmos[ids])
  let c1 = 20*@n.xpass.xp01.nsg13_hv_pmos[cgg]

  * ------------------------------------------------------------------------------------------------
  * Loop equations
  * ------------------------------------------------------------------------------------------------
  * Typical MIM density. The pair's gm with its degeneration is taken back from the simulated UGF.
  let eta = gms4b/(gms4b + gt4t)
  let cc = 2*50e-6*50e-6*1.5e-3
  let c2 = 100e-12 + cc
  let fz = gms4b/(2*pi*eta*cc)
  let f0 = sqrt(gms4b*gmp/(c1*c2))/(2*pi)
  let fp2 = eta*gmp*cc/(2*pi*c1*(c2 + cc))

  * kept as text, because the ac runs below switch to their own plots
  let show = gm1*1e+06
  set gm1_us = "$&show"
  let show = id1*1e+06
  set id1_ua = "$&show"
  let show = gm3b*1e+06
  set gm3b_us = "$&show"
  let show = id3b*1e+06
  set id3b_ua = "$&show"
  let show = gm4b*1e+06
  set gm4b_us = "$&show"
  let show = gms4b*1e+06
  set gms4b_us = "$&show"
  let show = id4b*1e+06
  set id4b_ua = "$&show"
  let show = gt4t*1e+06
  set gt4t_us = "$&show"
  let show = gmp*1000
  set gmp_ms = "$&show"
  let show = idp*1e+06
  set idp_ua = "$&show"
  let show = c1*1e+12
  set c1_pf = "$&show"
  let show = eta*1
  set eta = "$&show"
  let show = fz*0.001
  set fz_khz = "$&show"
  let show = f0*0.001
  set f0_khz = "$&show"
  let show = fp2*0.001
  set fp2_khz = "$&show"
  let etacc = eta*cc
  set etacc = "$&etacc"

  * ------------------------------------------------------------------------------------------------
  * Loop gain
  * ------------------------------------------------------------------------------------------------
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 1g
  let tv = -v(fbdiv)/v(fbea)
  set vplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 1g
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(loop)
  let tph = 180/pi*cph(loop)
  let fr = real(frequency)
  meas ac ugf when tmag=1 fall=1
  meas ac phugf find tph at=ugf
  let excess = tph + 90
  meas ac fex when excess=-45 fall=1
  let gmeff = 2*pi*ugf*$etacc/(5/6)*1e6
  let ugfk = ugf*1e-3
  let fexk = fex*1e-3
  echo "gm1_us_{$case} = $gm1_us"
  echo "id1_ua_{$case} = $id1_ua"
  echo "gm3b_us_{$case} = $gm3b_us"
  echo "id3b_ua_{$case} = $id3b_ua"
  echo "gm4b_us_{$case} = $gm4b_us"
  echo "gms4b_us_{$case} = $gms4b_us"
  echo "id4b_ua_{$case} = $id4b_ua"
  echo "gt4t_us_{$case} = $gt4t_us"
  echo "gmp_ms_{$case} = $gmp_ms"
  echo "idp_ua_{$case} = $idp_ua"
  echo "c1_pf_{$case} = $c1_pf"
  echo "eta_{$case} = $eta"
  echo "fz_khz_{$case} = $fz_khz"
  echo "f0_khz_{$case} = $f0_khz"
  echo "fp2_khz_{$case} = $fp2_khz"
  echo "gm1eff_us_{$case} = $&gmeff"
  echo "ugf_khz_{$case} = $&ugfk"
  echo "fex_khz_{$case} = $&fexk"
  echo "phugf_{$case} = $&phugf"
  let k = k + 1
end
.endc
.end
