======================
Alrivo design failures
======================

Each entry below is a failure met while the regulator was designed, with its cause and the fix
that is now in the netlists, or the attempts made where the row is still open. Figures come from
single bench runs at the named corner, outside CI, unless the entry names a sign-off or make run.
Entries 1 to 10 ran on the schematic of the first cut. From entry 11 on, runs made before commit
31bd908 merged the drawn core used the schematic of alrivo_ea, and later ones its extracted
netlist; the other cells are schematics throughout.

1. Ringing of the indirect loop
===============================

With Cc at 15 pF, the first size of the plan, the active loop at 10 uA crossed 0 dB three times
and its phase margin at the last crossing was 30 deg (tt). In sleep at 10 uA it was 10 deg. The
split node is not a perfect buffer: its time constant Cc/gms(M4B) forms a complex pole pair with
the inner loop through GATE, the pass device and VOUT, and the damping of that pair falls with
Cc squared. The fix is a smaller Cc (7.5 pF), a pair of W/L = 2 so that gm1 is lower in both
modes, and wider, shorter bottom halves in the mirror, so that gms(M4B) is at least 2.7 beta gm1.
A 0.94 pF capacitor across the top divider unit removes the pole of the FB node.

2. Phase margin read at the wrong crossing
==========================================

The first stb deck took the phase at the first 0 dB crossing and reported 123 deg on a loop that
was ringing. The deck now reads the phase at the last crossing and prints the gain margin, and a
project row holds the gain margin to 10 dB at every operating point.

3. Floating wire load in the pass cell
======================================

The pass cell has no VSS port, and its first wire-load capacitors were returned to a local node
named VSS. That node floated, the operating point failed and fell back to a transient one, and
the regulator appeared to settle at 1.27 V. The wire loads of the pass cell now return to VIN.

4. Mirror out of saturation at the fast corner
==============================================

At ff, 85 C and no load the pass VSG is only 0.35 V. With the first mirror (32u/5u over 64u/1u)
the top half took 0.2 V and M4B was left 14 mV above its saturation voltage. The mirror is now
80u/2.5u over 80u/0.5u, which keeps the length ratio of 5 and leaves M4B 0.1 V above saturation.

5. Load-step undershoot at the slow corner
==========================================

With an 8 uA tail the undershoot was 137 mV at the slow corner against a target of 100 mV. The
output fell within 125 ns, long before the boost comparator could react, because the dip is set
by the static current that pulls GATE down. The tail is now 7.5 x IB (12 uA in active), which
gives 80 mV at the slow corner.

6. Start-up overshoot and settling
==================================

Three causes were found in turn. The first start-up kick pulled VBP so hard that IB rose to 13
times nominal for a microsecond and slammed GATE; the kick is now a weak 0.5u/4u device. With
M1 cut off the mirror carried no current, so M4B was off and Cc had no grip on GATE during enable
(the output rose to 2.3 V at tt); the keep-alive pair MK1 and MK2 and the precharge MSP fix that.
Last, a rising VIN drags SPLIT and asks Cc dVIN/dt of the mirror, which the 1.2 uA sleep tail
cannot give, so the output rode 7 to 10 % high on the ramp and needed 50 us to settle in sleep.
A VIN slew detector now returns that current into SPLIT and sinks the charge pushed into VOUT.
The sign-off run gives 4.4 % and 12.1 us at worst (sleep, slow).

7. Supply current with EN low
=============================

With IB off, the comparator node X of the boost floats low and MY conducted 9 to 16 uA through
the boost devices, and through M2 from the parked gate, with EN low. The boost devices now sit
on MBSL and MDL, which are gated by IB, and two small keepers hold their sources while IB is off.

8. Operating point in a false state
===================================

When MD shared the source node of MBST, MY could fill the current limit of MBSL, lift the tail
node and starve the pair, which kept X low: a latch that held the output at 1.28 V in sleep at
the slow corner. The operating point also failed to converge at tt. MD now has its own limiter
MDL, and every bench prints the bias current and the output at its end, so a run that settles in
a false state fails.

9. Sleep ground current after a VIN ramp
========================================

With MDL sized at IB/5, node Y, charged by the slew detector during the ramp, drained so slowly
in sleep that the boost stayed on for 150 us, and the ground current read 4.4 uA. MDL now passes
IB and MYD drains Y at IB/4, and the sign-off run reads 2.90 uA.

10. Start-up at the far ends of the VIN range
=============================================

In the sign-off run of the first cut, at ss with a 2.5 V or 3.3 V ramp the start-up overshoot was
8 to 11 %, and at ff with a 1.6 V ramp it was 5 to 6 %, although the locked corners (1.6 V at ss,
3.3 V at ff) gave at most 4.4 %. At ss with a high VIN the bias starts late and its current
overshoots about tenfold, and at ff with 1.6 V only the mirror pulls GATE up when the loop leaves
dropout. The fix is a soft start of the reference in its own cell, alrivo_ss: an RC filter of
0.82 MOhm and 5 pF between the VREF pin and the amplifier, emptied while the bias start-up latch
is set. The output then follows the filtered reference up, and the overshoot is under 0.02 % at
every corner and VIN, with settling in 37 us at worst (slow).

11. Line steps
==============

In the sign-off run of the first cut, a VIN step of 0.3 V in 1 us moved the output by up to
220 mV in sleep at 200 uA, in both directions. GATE follows VIN closely, but the pass device
changes its current through its output conductance (about 15 uA for 0.3 V at 200 uA) faster than
the sleep loop can correct it, and 100 pF then moves by that much.

The loop sets a bound on this. Below its crossover the output impedance of the regulator rises
like an inductance, and near the crossover it peaks at about 1/(C UGF 2 pi) with C = 100 pF. A
current step dI therefore moves VOUT by about dI / (2 pi UGF C), which for 15 uA and a sleep UGF
of 60 kHz is 0.40 V for an instant step. A 1 us edge, a sixth of the loop's period, takes off
less than half of that. Holding 30 mV would need a sleep UGF near 800 kHz, thirteen times the tail
current and far beyond the 2.7 uA of ground current, or 1.3 nF on VOUT, or an output conductance
thirteen times lower, which takes a pass device several times longer and wider, with its gate
load and the load steps from light load following it.

The first cut is not an attempt. Three attempts were made after it, each a single linestep run at
the slow corner on the schematic:

1. The slew detector at twice its gain (MVS 24 um, MSNK 400 um), after the degeneration of entry
   14 had lowered the sleep UGF: 240.3 mV, against 240.3 mV without the change (run before commit
   5da5ae6).
2. A 1 pF MIM from GATE to VIN, so that GATE follows a VIN step more closely: 239.3 mV (run before
   commit 5da5ae6).
3. The tail boost over a VIN edge four times stronger (CRY of alrivo_assist at 16 pF instead of
   4 pF): 245.9 mV against 244.9 mV as built (linestep runs at slow on the schematic with the
   protection cells, commit 48e067f).

No attempt reaches the cause. The row line_transient stays in the pending list with 220 mV (the
first cut) as its best figure and 245 mV as built (sign-off run at the commit named in the
README).

12. Brown-out overshoot
=======================

With VIN dipping to 0.8 V for 30 us and returning in 1 us, the loop saturates in dropout with
GATE at VSS, and the output overshot by 33 % (sleep) and 27 % (active) at the slow corner on the
return. Three attempts were made, each a brownout run at the slow corner on the schematic:

1. The soft start of the reference, emptied by the bias start-up latch node: 33 % and 27 %. The
   core keeps running with VIN at 0.8 V at ss and -20 C, so the latch never re-arms.
2. A dropout detector (MGD from VOUT, gate on GATE, against an IB/80 sink) that empties the
   reference while GATE sits near VSS: 6.2 % and 10.7 %, later 4.6 % and 9.1 % in the sign-off
   run. It is kept in alrivo_ss.
3. The same detector with 0.6 pF and a weaker sink on its output, to hold the reference down
   until VIN is back: the output stayed at 0.59 V at the end of the run, because the detector no
   longer released once VOUT had collapsed. Withdrawn.

Two more attempts followed, after the active keep-alive of entry 13 had raised the active figure
to 16.1 % (the sinks on GATE slow its rise when VIN returns):

4. A detector ten times wider (MGD 20 um) with a 40 um pull-down on the reference: 0 % in sleep
   and 10.3 % in active. A 2 um detector with the 40 um pull-down gave 10.4 %.
5. A MIM capacitor from VIN to GATE, so that GATE follows the returning VIN: 9.4 % with 5 pF and
   6.1 % with 10 pF, but the load step from 0.1 mA rose to 264 and 744 mV, because the capacitor
   adds to the gate load. Withdrawn.

The detector of attempt 2 is kept. The sleep row was met and the active row stayed in the pending
list until the under-voltage lockout of alrivo_uvlo was added (Alrivo protection, section 3). The
lockout parks GATE at VIN and empties the soft start below about 1.2 V, so the output restarts from
VSS after every dip, and both rows are met with the dips to 0.3 V and to just below the lockout as
well (sign-off run at the commit named in the README).

13. Load steps from light load
==============================

From no load or from 10 uA, a step to 5 mA in 1 us undershoots 249 mV and 191 mV at the slow
corner, against 87 mV from 0.1 mA. The output falls about 0.2 V within the first 100 ns, before
the loop has moved GATE out of weak inversion, so the dip is set by how fast GATE starts to move,
not by the slew of the boost. Three attempts were made, each a loadstep run at the slow corner on
the schematic (no load and 10 uA):

1. The boost comparator's threshold raised from 53 % to 80 % of the balance current (MR 5.6 um):
   245.8 and 188.7 mV.
2. The boost limit doubled to 20 x IB (MBSL 800 um, MDL 80 um): 243.7 and 187.2 mV.
3. A droop detector that pulls GATE down through a PMOS copy coupled to VOUT by 0.6 pF, with a
   matching sink on D1, active only: the dc sweep then lost regulation at the slow corner
   (0.10 V at 5 mA), because the detector's standby sink took more than M4 could supply.
   Withdrawn.

A fourth attempt fixed both rows. M4B can only hand GATE the current that it carries, so an
active keep-alive now draws about 1.5 x IB more through each mirror half (sinks on D1 and on GATE,
switched off in sleep). With 1 um sinks the output shifted by up to 15 mV, because their currents
followed the different voltages of D1 and GATE; 2 um sinks shifted it 5 mV but raised the noise
to 63.7 uVrms at fast, over the 60 uVrms stretch row; 4 um sinks keep both in hand. The extra
current in the mirror also took M4B's headroom at fast to 221 mV, under its 230 mV row, so the
mirror's top halves are now 1.5 times wider than the bottom ones (244 mV). In the sign-off run at
commit b24db3e the step from no load is 137 mV and from 10 uA 105 mV at the slow corner.

14. Loop-gain shelf above the UGF
=================================

A sweep of the loop gain over six loads per mode showed \|T\| flattening above the UGF and coming
back to -1.9 dB in sleep at 30 uA at the slow corner, and a ring near 1 MHz. The phase margin read
at the last crossing, about 100 deg, hid it. The pair and M4B carry the same current, so the zero
gms(M4B)/(eta Cc) lies near twice the UGF, and above it the loop through Cc, M4B, GATE and the pass
device forms a lightly damped pair. Halving Cc (-4.6 dB at worst, 45 deg at fast and 10 uA) or a
pair of W/L = 0.5 (tail headroom 27 mV at slow, undershoot 160 mV) were rejected. The fix is a
150 kOhm rhigh between the two tail halves, shorted through 10 kOhm and a MODE switch in active,
which lowers the pair's gm and the UGF without touching gms(M4B).

15. Boost holding itself on
===========================

With the tail split for entry 14, the boost first sank only from the M2 half. Its current then
flowed through RS out of the M1 half, lowered the M1 current that the boost comparator watches,
and held the boost on: the output settled 142 mV high in sleep. The boost now sinks equally from
both halves.

16. Operating point with the latch set
======================================

After the soft start was tied to the start-up latch, some operating points (dc sweep at tt and
3.3 V, psrr and noise at tt, one stb load) converged to a state with the latch set, the reference
emptied and the ideal current load pulling VOUT to -0.5 to -0.8 V. Every transient bench leaves
the latch released. The benches that start from an operating point now set VOUT, the filtered
reference and the latch node to their regulating values with .nodeset.

17. Mode change at light load
=============================

With 10 uA of load, MODE going to active dipped the output 36 mV at the fast corner. The bleeder
switch sat between VOUT and the drain of its 625 um mirror device, so every change to active
charged about 1 pF from VOUT. The switch now sits at the source of the mirror device, whose drain
stays on VOUT, and the dip is 13 mV.

18. Cc fault no longer caught
=============================

Once the drawn core's extracted netlist replaced the schematic, the planted fault that shrinks Cc
in the schematic no longer changed the simulated circuit, and the faults check reported it
uncaught. The fault now shrinks Cc in the layout script as well, and is built with make gds, so
the extracted core carries it (29 deg at fast, active, 10 uA).

19. Boost detector after a mirror change
========================================

When the mirror's top halves were widened by half, the boost's copy of the M3 current (MC) kept
its old top width and fell from 1/20 to 1/30 of the mirror current. The comparator then sat near
its threshold in regulation, the boost drew current, and the sleep ground current rose from 2.65
to 2.79 uA (iq bench at tt, 3.3 V). The copy's top half is now widened in the same ratio.

20. Tail headroom at the bcs crossings
======================================

The crossing runs put ss and -20 C together with bcs passives, a case that the locked slow corner
(wcs) leaves out. The core current there is 0.17 uA instead of 0.10 uA, the pair needs more VGS,
and the tail node fell to 84 and 88 mV against the 100 mV row (make crossings at commit b24db3e).
The input pair is now W/L = 12/4.5 instead of 9/4.5. The crossings at commit 2005a3d give 113 and
109 mV there, and every row of the five benches holds at all six crossings.

21. Static transfer of the amplifier between fit points
=======================================================

The first fit of the amplifier's transfer, a fourth-order polynomial of the input error in GATE
over a fixed 24 mV input sweep in 0.1 mV steps, took six points in sleep, where the gain is 230,
and missed the run by 54 uV in active at the fast corner (model, signoff sim of the model bench on
the working copy before commit a29a002). The fit now starts from a coarse sweep
of plus and minus 150 mV that finds the input range in which GATE covers the mode's loads, then
sweeps that range in 1000 steps and fits a sixth-order polynomial on a scaled axis. The largest
miss is then under 9 uV, and the model agrees with the closed-loop DC sweep of the transistors
(schematic with the extracted alrivo_ea) within 0.01 mV at tt, slow and fast (sign-off run at
commit a29a002).

22. Servo of the small-signal runs at a false operating point
=============================================================

The small-signal runs hold VOUT with a source and set FB by a servo, an ideal source of
1e5 V/A on the output current, open above 1 Hz through 1 GH. At the fast corner in active at
10 uA, Newton's method found a solution with the pass device fully on and 13 mA in the held
source (signoff sim of the model bench at fast on the working copy before commit a29a002). The servo is now bounded by a tanh to 30 mV about the input that the static fit predicts,
and the operating point lands within 2 % of its target current at every corner, which the bench
checks at each run.

23. Gate admittance fitted over too wide a band
===============================================

Y1 = Gm1(s) / H(s) was fitted as G1 + s C1 up to 1 MHz by unweighted least squares. The largest
points set the fit, so G1 came out 17 % low when a device on GATE added a pole of its own, and in
active at 5 mA the admittance has a feature near 1.3 MHz (about 10 % of \|Y1\|) from the assist's
devices on GATE (model, signoff sim of the model bench at tt on the working copy and on a copy with
the planted fault, before commit a29a002). The fit is now weighted by 1 / \|Y1\| and taken up to the expected UGF, where the
model's phase margins lie 0.4 to 4.1 degrees above those of the stb bench (schematic with the
extracted alrivo_ea) at every corner (sign-off run at commit a29a002).

24. First choices of the model's planted fault
==============================================

The split mirror's output top half (M4T) drawn at the bottom half's length of 0.5 um left the
amplifier bistable: GATE jumped from 1.36 to 2.48 V within a 5 uV input step at about -126 mV, so
no transfer could be fitted and the model bench stopped without a figure (signoff sim of the model
bench at tt on a patched copy with the layout rebuilt, extracted alrivo_ea). Both top halves at
0.5 um cannot be drawn by the layout script, whose gate lines for the top row then miss the D1
column. The planted fault is therefore the keep-alive sink on GATE drawn at 1 um against its 4 um
twin on D1 (schematic cell alrivo_assist), which moves the active offset to 88 mV and the fitted
gain into GATE from 39 to 27 dB at tt, and fails the model's static-error row with 47, 115 and
210 mV at slow, tt and fast against 8 mV (model, faults check of the sign-off run at commit
1aac5d6).

25. Model agreement taken for a unit slip
=========================================

The first full sign-off run with the model bench ended SIGNOFF FAIL on model_dc, although the
model agreed with the transistors within 3 uV: signoff judged 0.003 mV against a 5 mV limit to be a
figure printed without its unit's prefix (sign-off run at commit a29a002). The figure is in mV as
its name says, so the model bench now lists dc_error_mv in as_printed; the limit is unchanged, and
the next run met the row at every corner (sign-off run at commit 1aac5d6).

26. Model records away from the corners' own conditions
=======================================================

The first grid record fitted 23 of its 27 points (model, make model-grid at commit 06cdfae on the
sign-off run at commit a29a002). At tt and slow with 1.6 V and 85 C the fit window of the
amplifier reached the amplifier's lowest GATE, where the pass device is in dropout, and the fit
missed by 16 and 73 mV. At tt, 2.5 V and -20 C the coarse search's first point converged on
another state, and its step to the second point was taken for a pass through the gate range. At
slow, 2.5 V and -20 C one bad point of the sweep at VIN + 0.1 V stopped the line transfer, which
had to be monotonic. The window now stops 30 mV above the lowest GATE, the search takes the
longest run of points in the range, and the line transfer is fitted by the same polynomial as the
main one. All 27 points fit (model, make model-records at commit 1aac5d6), and the model bench's
figures at the three corners did not change.

27. A servo point of the loop record
====================================

In the loop record, the operating point at slow, sleep and 110.6 uA (the stb bench's 110 uA
case with the divider current) settles with -0.6 uA in the held output instead of 110.6 uA, both
at commit 06cdfae and at commit 1aac5d6 (model, make model-loop), while the record's own point at
109.9 uA fits with 98.7 deg. The bench checks the servo and stops with an error, so the record
lists the point as failed and make model-records exits non-zero. This is open. The CI cases (10 and
200 uA in sleep) are not affected at any corner.

28. Operating points with the lockout and the limit
===================================================

Once alrivo_ilim and alrivo_uvlo were in the top level, the operating point stopped converging:
Newton's method failed from the old node set at every corner, gmin stepping and source stepping
failed, and ngspice's default transient operating point of 10 us left the soft start half charged
(VOUT 0.91 V at tt in sleep, op runs before commit 48e067f). Gmin stepping shunts every node to
ground, so the idle nodes that nanoamperes hold at VIN (NL of the limit, DLY and PARKB of the
lockout) fall and turn the limit and the park on; with an ideal current sink on VOUT it also
landed on states with VOUT at VSS or at -0.8 V. Three changes followed. Every operating point is
now found by a 200 us transient from power-up (optran 0 0 0 100n 200u in the configuration), which
ends in regulation as every transient bench does; with a 250 ns step it stopped on a too small
timestep in one stb case under the planted Cc fault, so the fault was not caught. The benches load VOUT with a current sink that
needs about 0.1 V, so no state can hold VOUT below VSS. Since ngspice then takes every point of a
DC sweep by the same transient, the dc bench and the model's closed-loop runs sweep the load by a
400 us ramp instead (within about 0.7 mV of DC), and the model's open-loop block runs leave the two
idle cells out. The hysteresis switch of the lockout, which left its source node floating, now sits
above its sinks.

29. Lockout threshold in active mode
====================================

The first lockout took its sinks from IB, which is ten times larger in active mode. Its comparator
then needed more overdrive in active, and at tt and 1.6 V the lockout never released, so the output
stayed at VSS (startup run at tt before commit 48e067f). The sinks now copy the core current
through VBN, a new port of alrivo_bias, which is the same in both modes; the thresholds in the two
modes now differ by less than 4 mV.

30. Fall of the output during start-up
======================================

With GATE parked during the VIN ramp, the output still moved by 10 to 30 mV before the loop
started, in active mode (startup runs at every corner before commit 48e067f). VIN couples into VOUT
through the pass device's drain junction, the 10 uA bleeder then pulled that charge down, and SPLIT
jumped by half a volt when the mirror started and drove its step through Cc into VOUT. The diode
MBD now stops the bleeder below about 0.6 V, MDIS holds VOUT at VSS while GATE is parked, and MDIS
lets go about 2 us after the park, through XPKN and CPK, so that SPLIT cannot pull VOUT below VSS
while the input pair wakes. A precharge of SPLIT to VIN during the park was tried and withdrawn,
because it jumped as soon as its PMOS turned on and raised the fall to 14 mV.

31. Overshoot after a short
===========================

With the first current limit, a short released to 10 uA in sleep overshot by 17 to 22 % at tt
(overload runs before commit 48e067f). The limit holds GATE at its level, SPLIT sinks to GATE's
level, and when the short goes VOUT rises at 100 V/us while M4B stays off for about 10 ns until Cc
has lifted SPLIT by a volt. A clamp of VREFI to FB plus one threshold alone left 20 %. MSK now holds
SPLIT at VIN while the limit acts, so Cc drives GATE from the first nanosecond, and with the clamp
the overshoot is under 0.1 % in every case (overload runs at tt, slow and fast before commit
48e067f, and the overload_release row of the sign-off run at commit 65d16ce). Without the clamp it
was 13 % at fast in active.

32. Start into a current sink
=============================

With the clamp of entry 31, a transient operating point with 5 mA drawn from VOUT ended at
-0.83 V at slow (stb run at slow before commit 48e067f): the limit clamped VREFI below 0.5 V, the
reference detector parked GATE, and the limit then released, again and again. The limit's LIM now
holds the reference detector low, so an overload never parks GATE. The limit bench also voided
its runs when the held current exceeded 20 mA, so the planted short sense resistor was not caught;
it now prints the current and lets the row judge it.

33. Shutdown current
====================

With EN low the bias is off, and the lockout's DLY and RL floated to mid-rail; their gates drew
2.08 uA from VIN against the 1000 nA row (modes bench at tt before commit 48e067f). The bias cell's
RST, high while EN is low, now empties DLY, which parks GATE and discharges VOUT as well, and the
shutdown current is 6 nA at tt.

34. VREF held at 0 V
====================

The first lockout drew its PMOS bias through the follower on VREF, so with VREF at 0 V nothing
charged DLY and the park held. At fast it did not: XDP's drain coupled about half of the VIN ramp
into DLY, and the follower's bias branch took current while it settled, so DLY reached VIN, the park
let go, and VOUT rose to 0.52 V (startup run at fast with VREF at 0 V before commit 48e067f). MPB
now takes its current from VBN alone, so the reference detector's pull-up exists without VREF and
parks GATE while VREFI is low; XDK takes the coupled charge off DLY. VOUT now stays below 7 mV.

35. Ground current of the lockout
=================================

The lockout's sinks, drawn as 1/20 of the core device at 1 um by 4 um, carried 12 nA each instead
of 8 nA, so the sleep ground current rose to 2.698 uA against the 2.7 uA row (iq run at tt, 3.3 V,
before commit 48e067f). The sinks are now 8 um long and the reference detector's pull-up half as
wide, about 22 nA in all, and the sleep ground current is 2.678 uA.

36. Clamp node of the limit
===========================

The clamp's middle node NCV sat between two devices that are off in regulation and had no DC path,
and with it in the circuit no operating point converged even from a full node set. The keeper MKP
now holds it at VSS with at most 8 nA, which a 0.2 MOhm feed of VREFI cannot notice.

37. Model against transistors at other VIN and temperatures
===========================================================

The static model was first fitted against GATE and carried to other VIN by a line term at
constant gate, and it missed the transistors by up to 0.2 V at slow and fast (model bench runs on
a copy before commit 5a0e48c): the mirror makes GATE follow VIN, so the compression term was taken
1.7 V outside its window. Both the amplifier and the pass device are now written against the gate
drive VIN - VG. A plain cubic compression then missed fast, active, by 128 uV against the fit's
50 uV check, because the gain collapses as M4B leaves saturation; the third-order term now grows
exponentially near the top of the gate range.

38. Model phase margin above the stb bench
==========================================

The model's phase margin lay 0.4 to 4.1 deg above the stb bench, always on the unsafe side, because
the pole of the FB node (the divider's 5 uS and 1 pF against about 0.1 pF of M1's gate) was left
out. With the loaded divider ratio the model lies within 0.31 deg of a transistor loop run at the
stb bench's loads (model bench at tt, slow and fast, commit 21058bd). The gate capacitance at FB,
read through the 1 F injection, first scattered by 40 to 70 % in active at no load, because its
0.1 uA was lost in the rounding of the injection's own admittance; it is now read through 1 nF with
a current probe in series with FB.

39. Servo of the model's small-signal runs
==========================================

At slow, in sleep at 110 uA and with no load, the small-signal servo did not converge: its tanh
saturated on microvolts of error. It is now scaled to 0.3 mV at FB and recentred by one Newton
step from the measured transfer. With the amplifier's gain halved in a planted copy, the bench
first stopped in the servo rather than in its comparison, because its operating point came from
the fit; it now comes from the measured transfer, swept on to no load. Under the keep-alive fault
the bench stopped at fast instead of printing its static error, because the fault needs more than
150 mV of input; the search now spans 300 mV, and the line and temperature sweeps 10 mV more
(model bench runs on copies before commit bc83757).

40. make sim with a pending row
===============================

In a clean clone at commit cdfcd7d, make sim ran every bench and met every row except the pending
line step and the PSRR stretch row, yet exited with an error, against its description. signoff sim
exits 1 when any row misses that is not a stretch row, pending or not (signoff sim of the linestep
bench alone at tt), and the target passed that status on. The target now takes exit 1 as a run that
finished and leaves the rows to design/sim_rows.py. That script now also fails on a row that is not
measured, pending or not, and on a row of the benches run that the log does not print. Any other
exit status of signoff sim still fails the target.
