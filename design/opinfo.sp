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
iload  vout   0      {iload_val}

* --------------------------------------------------------------------------------------------------
* Regulator, loop opened at FB
* --------------------------------------------------------------------------------------------------
xbias  vin    0      en     mode   ib     vout   rst    alrivo_bias
xss    0      vref   vrefi  rst    gate   vout   ib     alrivo_ss
xea    vin    0      ib     vrefi  fbea   vout   gate   d1   ta   tail  split  mode  alrivo_ea
xast   vin    0      ib     d1     ta     tail   split  vout   alrivo_assist
xpass  vin    gate   vout   en                          alrivo_pass
xfb    vout   fbdiv  0                                  alrivo_fb
xcout  vout   0                                         alrivo_cout
vprobe fbea   fbdiv  dc 0 ac 0
iprobe 0      fbea   dc 0 ac 0
.nodeset v(vout)=1.2 v(vrefi)=1.0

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
  let beta = 5/6
  let fz = gms4b/(2*pi*eta*cc)
  let f0 = sqrt(gms4b*gmp/(c1*c2))/(2*pi)
  let fp2 = eta*gmp*cc/(2*pi*c1*(c2 + cc))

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
  let gmeff = 2*pi*ugf*eta*cc/beta

  let show = gm1*1e+06
  echo "gm1_us_{$case} = $&show"
  let show = id1*1e+06
  echo "id1_ua_{$case} = $&show"
  let show = gm3b*1e+06
  echo "gm3b_us_{$case} = $&show"
  let show = id3b*1e+06
  echo "id3b_ua_{$case} = $&show"
  let show = gm4b*1e+06
  echo "gm4b_us_{$case} = $&show"
  let show = gms4b*1e+06
  echo "gms4b_us_{$case} = $&show"
  let show = id4b*1e+06
  echo "id4b_ua_{$case} = $&show"
  let show = gt4t*1e+06
  echo "gt4t_us_{$case} = $&show"
  let show = gmp*1000
  echo "gmp_ms_{$case} = $&show"
  let show = idp*1e+06
  echo "idp_ua_{$case} = $&show"
  let show = c1*1e+12
  echo "c1_pf_{$case} = $&show"
  echo "eta_{$case} = $&eta"
  let show = gmeff*1e+06
  echo "gm1eff_us_{$case} = $&show"
  let show = fz*0.001
  echo "fz_khz_{$case} = $&show"
  let show = f0*0.001
  echo "f0_khz_{$case} = $&show"
  let show = fp2*0.001
  echo "fp2_khz_{$case} = $&show"
  let show = ugf*0.001
  echo "ugf_khz_{$case} = $&show"
  let show = fex*0.001
  echo "fex_khz_{$case} = $&show"
  echo "phugf_{$case} = $&phugf"
  let k = k + 1
end
.endc
.end
