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

* The operating point has other solutions, with the start-up latch set or the lockout holding
* GATE, and gmin stepping has been seen to land on them. The configuration therefore finds it by a
* 200 us transient from power-up (optran), which ends in regulation as every transient bench does,
* and the node set names that state.
.nodeset v(vout)=1.2 v(vrefi)=1.0 v(vrefs)=1.0 v(rst)=0 v(xuvlo.dly)={vdd} v(xuvlo.uvh)=0
+ v(xuvlo.parkb)={vdd} v(xuvlo.park)=0 v(xuvlo.rl)=0

* --------------------------------------------------------------------------------------------------
* Bias current replica
* --------------------------------------------------------------------------------------------------
* One unit of the core resistor, fed 1 uA, gives the sheet resistance at this corner, so the
* core current is V(NRS) over three units.
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* --------------------------------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------------------------------
* Six loads log-spaced over each mode's range, then no load. Each mode's lowest margin, highest
* loop gain above 3 x UGF and smallest |1+T| are taken over its six range loads.
set cases = ( sleep_10u sleep_18u sleep_33u sleep_60u sleep_110u sleep_200u sleep_0 active_10u active_35u active_120u active_420u active_1m4 active_5m active_0 )
compose modes values 0   0     0     0     0    0    0 1   1     1    1    1     1  1
compose loads values 10u 18.2u 33.1u 60.3u 110u 200u 0 10u 34.7u 120u 417u 1.44m 5m 0
let ncase = length(loads)
let pm_mode = vector(2)
let gm_mode = vector(2)
let peak_mode = vector(2)
let rd_mode = vector(2)
let pm_mode = pm_mode + 360
let gm_mode = gm_mode + 200
let peak_mode = peak_mode - 200
let rd_mode = rd_mode + 100

let k = 0
while k < ncase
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
  let tmag = mag(loop)
  let tph = 180/pi*cph(loop)
  let fr = real(frequency)
  let rd = mag(1 + loop)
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
    echo "error: no unity crossing of the loop gain in case $case"
  end
  if gmin = 200
    let gmin = -db(tmag[npt-1])
  end

  * loop gain above 3 x UGF, and the closest approach to -1
  let peak = -200
  let i = 0
  while i < npt
    if fr[i] > 3*ugf
      if db(tmag[i]) > peak
        let peak = db(tmag[i])
      end
    end
    let i = i + 1
  end
  let rdmin = vecmin(rd)
  let gaindc = db(tmag[0])
  let ugfk = ugf/1e3

  echo "pm_{$case} = $&pmin"
  echo "gm_{$case}_db = $&gmin"
  echo "peak_{$case}_db = $&peak"
  echo "rd_{$case} = $&rdmin"
  echo "ugf_{$case}_khz = $&ugfk"
  echo "gaindc_{$case}_db = $&gaindc"
  echo "ibias_ua = $ibias_ua"
  echo "vout_end = $vout_v"

  * curves at 10 uA and at the mode's full load
  if (l = 10u) | (l = 200u) | (l = 5m)
    let loop_db = db(tmag)
    let loop_deg = tph
    wrdata curve_loop_{$case}.txt loop_db loop_deg
  end

  * worst of each mode over its range loads
  if l > 0
    if pmin < pm_mode[m]
      let pm_mode[m] = pmin
    end
    if gmin < gm_mode[m]
      let gm_mode[m] = gmin
    end
    if peak > peak_mode[m]
      let peak_mode[m] = peak
    end
    if rdmin < rd_mode[m]
      let rd_mode[m] = rdmin
    end
  end
  let k = k + 1
end

let figure = pm_mode[0]
echo "pm_min_sleep = $&figure"
let figure = pm_mode[1]
echo "pm_min_active = $&figure"
let figure = gm_mode[0]
echo "gm_min_sleep_db = $&figure"
let figure = gm_mode[1]
echo "gm_min_active_db = $&figure"
let figure = peak_mode[0]
echo "peak_sleep_db = $&figure"
let figure = peak_mode[1]
echo "peak_active_db = $&figure"
let figure = rd_mode[0]
echo "rd_min_sleep = $&figure"
let figure = rd_mode[1]
echo "rd_min_active = $&figure"
.endc
.end
