* Alrivo current-limit loop gain, Tian injection at the sense node, VOUT shorted or at 10 Ohm
* ==================================================================================================
* limit.sp    Phase and gain margin of the current limit
* ==================================================================================================
.param mode_on=0 rover=0.1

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
rover  vout   0      {rover}

* --------------------------------------------------------------------------------------------------
* Regulator, limit loop opened between the sense finger and alrivo_ilim
* --------------------------------------------------------------------------------------------------
xbias  vin    0      en     mode   ib     vout   rst    vbn                           alrivo_bias
xss    0      vrefs  vrefi  rst    gate   vout   ib                                   alrivo_ss
xea    vin    0      ib     vrefi  fb     vout   gate   d1    ta    tail  split mode  alrivo_ea
xast   vin    0      ib     d1     ta     tail   split  vout  gate  mode              alrivo_assist
xpass  vin    gate   vout   en     nspass                                             alrivo_pass
xfb    vout   fb     0                                                                alrivo_fb
xcout  vout   0                                                                       alrivo_cout
xilim  vin    0      gate   vout   nslim  fb     vrefi  split vbn   lim               alrivo_ilim
xuvlo  vin    0      vbn    vref   vrefs  vrefi  gate   vout  rst   lim               alrivo_uvlo
vprobe nslim  nspass dc 0 ac 0
iprobe 0      nslim  dc 0 ac 0

* The limit holds the pass current, the lockout is released and the reference is present.
.nodeset v(vrefi)=1.0 v(vrefs)=1.0 v(rst)=0 v(xuvlo.dly)={vdd} v(xuvlo.uvh)=0 v(xuvlo.parkb)={vdd}
+ v(xuvlo.park)=0 v(xuvlo.rl)=0

* --------------------------------------------------------------------------------------------------
* Bias current replica
* --------------------------------------------------------------------------------------------------
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit

* --------------------------------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------------------------------
set cases = ( sleep_short sleep_10ohm active_short active_10ohm )
compose modes  values 0   0  1   1
compose rovers values 0.1 10 0.1 10
let k = 0
while k < 4
  let m = modes[k]
  let r = rovers[k]
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  alterparam mode_on = $&m
  alterparam rover = $&r
  reset

  * the limit must hold the output current, with the bias running
  op
  let ibias = v(xbias.nrs) / (3 * v(nrep))
  let iout = 1e3*v(vout)/r
  echo "limit_{$case}_ma = $&iout"
  if r < 1
    echo "limit_short_ma = $&iout"
  end
  echo "ibias_ua = $&ibias"
  if (ibias < 0.064) | (ibias > 0.352) | (iout < 1)
    echo "error: $case operating point with bias $&ibias uA and output current $&iout mA"
  end

  * voltage injection, then current injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 1g
  let tv = -v(nspass)/v(nslim)
  set vplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 1g
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = mag(loop)
  let tph = 180/pi*cph(loop)
  let fr = real(frequency)
  let npt = length(tmag)

  * every unity crossing and every phase crossing of -180 (mod 360)
  let pmin = 360
  let gmin = 200
  let ugf = 0
  let i = 1
  while i < npt
    let a = tmag[i-1] - 1
    let b = tmag[i] - 1
    if a*b <= 0
      let w = a/(a - b)
      let ph = tph[i-1] + w*(tph[i] - tph[i-1])
      let wrap = ph - 360*floor((ph + 180)/360)
      let pmx = 180 - abs(wrap)
      if pmx < pmin
        let pmin = pmx
      end
      if (ugf = 0) & (a > 0)
        let ugf = fr[i-1] + w*(fr[i] - fr[i-1])
      end
    end
    let wa = tph[i-1] - 360*floor((tph[i-1] + 180)/360)
    let wb = tph[i] - 360*floor((tph[i] + 180)/360)
    if (ugf > 0) & (wa*wb < 0) & (abs(wa) > 90) & (abs(wb) > 90)
      let gx = -db(tmag[i-1] + (tmag[i] - tmag[i-1])*(180 - abs(wa))/(360 - abs(wa) - abs(wb)))
      if gx < gmin
        let gmin = gx
      end
    end
    let i = i + 1
  end
  if ugf = 0
    echo "error: no unity crossing of the limit loop gain in case $case"
  end
  if gmin = 200
    let gmin = -db(tmag[npt-1])
  end
  let gaindc = db(tmag[0])
  let ugfk = ugf/1e3
  echo "pm_{$case} = $&pmin"
  echo "limit_pm_deg = $&pmin"
  echo "limit_gm_db = $&gmin"
  echo "ugf_{$case}_khz = $&ugfk"
  echo "gaindc_{$case}_db = $&gaindc"
  let k = k + 1
end
.endc
.end
