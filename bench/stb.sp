* Alrivo loop gain, Tian injection at FB
* ==================================================================================================
* stb.sp    Loop gain and phase margin in both modes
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
xbias  vin    0      en     mode   ib     vout          alrivo_bias
xea    vin    0      ib     vref   fbea   vout   gate   d1   tail  split  alrivo_ea
xast   vin    0      ib     d1     tail   split  vout   alrivo_assist
xpass  vin    gate   vout   en                          alrivo_pass
xfb    vout   fbdiv  0                                  alrivo_fb
xcout  vout   0                                         alrivo_cout
vprobe fbea   fbdiv  dc 0 ac 0
iprobe 0      fbea   dc 0 ac 0

* --------------------------------------------------------------------------------------------------
* Bias current replica
* --------------------------------------------------------------------------------------------------
* One unit of the core resistor, fed 1 uA, gives the sheet resistance at this corner, so the
* core current is V(NRS) over three units.
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit
set cases = ( sleep_10u sleep_200u sleep_0 active_10u active_5m active_0 )
compose modes values 0   0    0 1   1  1
compose loads values 10u 200u 0 10u 5m 0
let k = 0
while k < 6
  let m = modes[k]
  let l = loads[k]
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  alterparam mode_on = $&m
  alterparam iload_val = $&l
  reset

  op
  let ibias = v(xbias.nrs) / (3 * v(nrep))
  let vout_op = v(vout)
  set ibias_ua = "$&ibias"
  set vout_v = "$&v(vout)"
  if (ibias < 0.064) | (ibias > 0.352) | (vout_op < 1.17) | (vout_op > 1.23)
    echo "error: operating point with bias $&ibias uA and output $&vout_op V"
  end

  * voltage injection, then current injection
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
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)

  * margins at the last unity crossing
  meas ac ugf when loopdb=0 cross=last
  meas ac phugf find loopph at=ugf
  meas ac f180 when loopph=-180 cross=1
  meas ac gain180 find loopdb at=f180
  meas ac gaindc find loopdb at=10
  let pm = 180 + phugf
  let gm = -gain180
  let ugfk = ugf/1e3
  echo "pm_{$case} = $&pm"
  echo "gm_{$case}_db = $&gm"
  echo "gm_db = $&gm"
  echo "ugf_{$case}_khz = $&ugfk"
  echo "gaindc_{$case}_db = $&gaindc"
  echo "ibias_ua = $ibias_ua"
  echo "vout_end = $vout_v"
  let k = k + 1
end
.endc
.end
