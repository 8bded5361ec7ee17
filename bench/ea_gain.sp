* Alrivo error amplifier open-loop gain into the pass gate
* ==================================================================================================
* ea_gain.sp    DC gain from FB to GATE at the regulator's operating point
* ==================================================================================================
.param pass_current=21u

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
vin    vin    0      {vdd}
iib    vin    ib     1.66u
vref   vrefx  0      1.0
rref   vrefx  vref   20k
vout   vout   0      1.2
rmode  vin    mode   10k

* --------------------------------------------------------------------------------------------------
* Amplifier and its load
* --------------------------------------------------------------------------------------------------
.include ../netlist/alrivo_pass.spice
xea    vin    0      ib     vref   fb     vout   gate   d1     ta     tail   split  mode   alrivo_ea
xpass  vin    gate   vout   vin    vout                                                      alrivo_pass

* --------------------------------------------------------------------------------------------------
* Servo
* --------------------------------------------------------------------------------------------------
* The servo moves FB until the pass device carries pass_current into the held output, which puts
* GATE where the closed regulator holds it. The inductor and the capacitor hand FB from the servo
* to vac far below 10 Hz. The two currents are the least and the largest pass current in active
* mode (10 uA and 5 mA of load, with the bleeder and the divider).
bservo fbdc   0      v = max(0.3, min(1.5, 1.0 + 10 * (i(vout) / pass_current - 1)))
lservo fbdc   fb     1e9
cac    fbac   fb     1
vac    fbac   0      dc 0 ac 1

.control
set noaskquit
set cases = ( light full )
compose currents values 21u 5.011m
let k = 0
while k < 2
  let current = currents[k]
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  alterparam pass_current = $&current
  reset

  * operating point
  op
  let vgate = v(gate)
  let vib = v(ib)
  let held = i(vout) / current
  let top = v(vin) - 0.1
  if (vib < 0.3) | (vib > top) | (vgate < 0.1) | (vgate > top) | (held < 0.95) | (held > 1.05)
    echo "error: $case operating point with IB at $&vib V, GATE at $&vgate V and $&held of the pass current"
  end

  * gain at 10 Hz
  ac lin 1 10 10
  let gain_db = db(v(gate) / v(fb))
  echo "gain_db = $&gain_db"
  let k = k + 1
end
.endc
.end
