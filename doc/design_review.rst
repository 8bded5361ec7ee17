====================
Alrivo design review
====================

The plan was checked, before any circuit was designed, for cases that would break it at the worst
corner with real loads. The table below keeps each finding with its severity, the fix or the
reason for none, the test or run that covers it, and what that test or run gave on the first cut.
The results of sections 1 to 3 are on the schematic netlists of the first cut, and those marked
CI come from its sign-off run (``signoff run signoff/alrivo.toml`` before commit 5da5ae6).
Sections 5 and 6 hold the later repairs, run with the extracted core, and name their commits.
Results marked review come from ``make review``, which is outside CI.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 18 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - DR-1
     - high
     - Active, 10 uA, fast. The Cc current divides between M4T and M4B, and the split-node pole
       sits at gms(M4B)/(beta gm1) times the UGF whatever Cc is.
     - L(M4T)/L(M4B) = 5 at equal width. M4B wide and short, near weak inversion. The pair at
       W/L = 2 keeps gms(M4B) at 2.7 to 5.7 beta gm1. Cc is 7.5 pF, not 15 pF (Alrivo design
       failures, section 1).
     - stb rows pm_* at every corner, with the UGF and gain margin of every point.
     - CI: 72.6 deg at worst (active, 10 uA, fast); gain margin 11.0 dB at worst.
   * - DR-2
     - high
     - Slow corner, active, 0.1 to 5 mA in 1 us. The static tail cannot slew GATE fast enough,
       and the undershoot sits on a cliff near C1 = 6 pF.
     - The static tail is 12 uA (7.5 x IB), and the dynamic boost stays on top of it, capped at
       10 x IB.
     - loadstep.undershoot_mv at every corner; a review run with the capacitance on GATE raised
       by 50 % at the slow corner.
     - CI: 80.4 mV at slow. Review: 148.4 mV at slow with 1.5 pF more on GATE, just inside
       150 mV. The margin is small, so the extracted gate load must be watched.
   * - DR-3
     - high
     - Sleep, slow, no load, VIN ramp to 1.6 V. The output rises at I_tail/(eta Cc) and settles
       beyond 50 us.
     - The boost also acts in sleep, and a VIN slew detector supplies the current that Cc needs
       while VIN rises (Alrivo design failures, section 6).
     - startup rows in both modes at every corner.
     - CI: 12.1 us and 4.4 % at worst (sleep, slow).
   * - DR-4
     - high
     - A bias that never starts passes the start-up, bias and ground-current rows silently.
     - Every bench prints the core current and the output at its end, voids its figures with an
       error line when either is out of range, and project rows hold both.
     - bias, startup and iq benches; a review run with the start-up kick removed.
     - CI: 0.097 to 0.315 uA at every bench end. Review: the bias, startup and iq runs all end
       with an error (core current near 1e-5 uA) and give no figure.
   * - DR-5
     - medium
     - Fast, active, 10 uA. Extra poles at the mirror and at FB cost about 30 deg.
     - 0.94 pF cap_cmim across the top divider unit.
     - stb at the fast corner with the no-load margins as project rows.
     - CI: no-load margins 38.5 deg (sleep) and 65.2 deg (active) at fast.
   * - DR-6
     - medium
     - ss, -20 C. The tail node sits at only 0.10 to 0.17 V.
     - Tail in deep weak inversion, 15 units of 20u/1u.
     - dc.tail_vds_mv with a project row of 100 mV at the slow corner.
     - CI: 126 mV at slow.
   * - DR-7
     - medium
     - Fast, active, light load. The pass VSG is only about 0.4 V and the mirror can leave
       saturation.
     - Mirror 80u/2.5u over 80u/0.5u, with the top half in triode (Alrivo design failures,
       section 4).
     - dc.mirror_vsd_mv with a project row of 230 mV at the fast corner, the saturation voltage
       of M4B (0.13 V) plus 0.1 V.
     - CI: 231 mV at fast.
   * - DR-8
     - medium
     - Slow, active, 1.6 V, if MODE switched the core resistor.
     - The core runs at 0.16 uA in both modes; MODE switches nine more output copies.
     - bias bench at the slow corner in both modes.
     - CI: start-up in 7.9 us at worst, core current 0.097 uA in both modes at slow.
   * - DR-9
     - medium
     - A fault that moves Cc to the diode side creates a right-half-plane pole and can pass the
       phase-margin row.
     - The planted fault gives Cc a quarter of its area instead.
     - [[fault]] cc_quarter_area with fails = spec:pm_active_light.
     - CI: caught. The active phase margin at 10 uA falls to 22 to 31 deg.
   * - DR-10
     - medium, stretch
     - 100 kHz, 5 mA, slow. The loop gain at 100 kHz is only 3 to 7.
     - None in this step. The psrr bench uses a current-sink load and the stretch row prints as
       unmet.
     - psrr stretch row at every corner.
     - CI: 14.0 dB at slow, 17.5 dB at tt, 21.1 dB at fast, unmet.

2. Review runs
==============

The review runs apply a patch from ``tests/cases`` to a copy of the project in ``build/review``
and run one bench there with ``signoff sim``. They are repeated with ``make review``.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Patch
     - Bench, corner
     - Result
   * - review_gate_cap_plus_half
     - loadstep, slow
     - undershoot 148.4 mV (150 mV limit), output at the end 1.2007 V
   * - review_no_startup
     - bias, tt
     - error in both modes: core current 3.8e-6 and 1.8e-5 uA at the end, no figure
   * - review_no_startup
     - startup, tt
     - error in both modes: core current 3.5e-6 and 1.6e-5 uA at the end, no figure
   * - review_no_startup
     - iq, tt and tt at 3.3 V
     - error in both modes at both VIN values, no figure

3. Review of the first cut
==========================

The first cut departs from the plan in seven ways: Cc of 7.5 pF, a pair of W/L = 2, a static tail
of 7.5 x IB with the boost capped at 10 x IB, the 0.94 pF capacitor across the top divider unit,
the keep-alive pair and SPLIT precharge, the VIN slew detector, and a weaker start-up kick. These
changes were checked again for cases that break them, with simulations of the schematic in a copy
of the project. The table below keeps the faults that were found.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 22 18 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - R-1
     - high
     - Start-up from a 10 us ramp at the VIN that the locked corners do not pair with their
       process: ss, -20 C to 2.5 V and 3.3 V, and ff, 85 C to 1.6 V. At ss with a high VIN the
       bias starts late and its current overshoots, and VOUT rises to 1.32 V in 0.36 us. At ff
       with 1.6 V the loop leaves dropout with only the mirror pulling GATE up.
     - Open. Holding GATE at VIN until the start-up latch releases, and a boost for the
       direction in which M2 is starved, are the candidates.
     - Project rows startup_sleep_overshoot_vin and startup_active_overshoot_vin at 1.6, 2.5 and
       3.3 V on every corner, listed as pending.
     - CI: 9.8 % (sleep) and 10.8 % (active) at slow, 3.3 V; 5.9 % at fast, 1.6 V. The settling
       time holds, 13.1 us at worst.
   * - R-2
     - high
     - VIN falling while regulating, for example 3.3 to 3.0 V in 1 us in sleep at 200 uA, where
       the output falls by 178 mV at tt. A 3.3 to 1.6 V step in 1 us in active at 5 mA takes the
       output to 0.04 V for about 3 us. In the small step GATE follows VIN closely, and the error
       comes from the output conductance of the pass device, which changes its current by about
       15 uA for 0.3 V at 200 uA, faster than the sleep loop can follow. In the large step SPLIT
       must follow VIN, so Cc also pushes Cc dVIN/dt through M4B into GATE, where only M2 can
       sink it.
     - Open. A longer pass device, a faster sleep loop, a feed-forward from VIN to GATE and a
       counterpart of MVS for a falling VIN are the candidates. A common-gate sink on SPLIT,
       coupled to VIN by 15 pF, was tried outside CI and changed the 0.3 V step by less than
       1 mV at tt, because its source followed VIN after the rising edge.
     - linestep bench and the project row line_transient (30 mV for a 0.3 V step in 1 us, up and
       down, at 200 uA in sleep and 5 mA in active), listed as pending.
     - CI: 220 mV at slow, 179 mV at tt, 140 mV at fast (sleep); 45 to 103 mV in active.
   * - R-3
     - medium
     - VIN rising by less than about 0.7 V while regulating. YS reaches the threshold of MDS only
       after 0.6 to 0.8 V of rise, so the slew detector does nothing and a 0.3 V step gives
       +163 mV in sleep at 200 uA (tt).
     - Open. Biasing MDS slightly on would remove the dead zone.
     - The same linestep bench and row.
     - CI: included in the figures of R-2.

The same check found no fault in these cases: the load step at ss and ff over -20 and 85 C and
1.6 and 3.3 V (80.4 mV at worst), the loop at the same points (72.1 deg and 10.6 dB at worst), the
modes bench at every corner and both VIN ends, enable and disable with a resistive load present,
dropout at ss, -20 C, 1.6 V and 5 mA (GATE at 0.61 V), 200 mV of 1 MHz ripple on VIN (the slew
detector stays off), the boost after a falling ramp (no latch, but it stays on for 40 to 60 us in
sleep), the sleep ground current out to 600 us (2.89 uA), and MSP and the keep-alive in
regulation (MSP off, mismatch rows within 1.193 to 1.205 V). It did not cover mismatch on any
transient, the extracted core, VIN edges faster than 1 us, repeated VIN steps, and noise and PSRR
with the new devices.

4. Kit checks
=============

One 200 kOhm divider unit was run once through .noise in ngspice at tt and 27 C, outside CI and
with no deck kept in the project, to confirm that rhigh makes thermal noise. It gave
58.2 nV/rtHz against 57.5 nV/rtHz from 4kTR. The netlists give no junction areas, so the kit's
MOS subcircuits compute them from w and ng.

5. Repairs after the review of the first cut
============================================

The first cut was then run as a user would run it, outside CI: a loop-gain sweep over 14 loads
per mode, waveforms of the pending rows and stress transients. The table below keeps each fault
found, its fix and the run that covers it. Results marked CI come from
``signoff run signoff/alrivo.toml`` at commit 2005a3d, with the extracted alrivo_ea in the loop,
at the corners tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 18 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - R-4
     - high
     - Above the UGF the loop gain flattens and returns to -1.9 dB (sleep, 30 uA, slow); the
       smallest \|1 + T\| is 0.54 and the output rings near 8 MHz after a load step. The pair and
       M4B carry the same current, so the split-node zero sits near 2 x UGF.
     - RS (150 kOhm rhigh) between two tail halves, shorted to about 9 kOhm in active by a MODE
       switch and 10 kOhm (Alrivo design failures, section 14).
     - stb sweeps six log-spaced loads per mode; rows pm_lowest, gm_lowest, loop_peak and
       loop_distance per mode at every corner.
     - CI: PM 86.6 / 67.9 deg, GM 16.3 / 17.4 dB, peak -8.0 / -9.6 dB,
       \|1 + T\| 0.76 / 0.82 (sleep / active, worst corner).
   * - R-5
     - high
     - Start-up at slow and 3.3 V overshoots 10.8 %: the bias starts near 1.3 V of VIN and M2
       pulls GATE low before the loop holds VOUT.
     - Soft start in a new cell alrivo_ss: 0.2 MOhm and 20 pF between VREF and the amplifier,
       emptied while the bias start-up latch is set.
     - startup rows, and the overshoot rows at VIN 1.6, 2.5 and 3.3 V on every corner.
     - CI: overshoot 0.04 % at worst, settling 37.6 us at worst (slow).
   * - R-6
     - medium
     - VIN dips to 0.8 V for 30 us and returns in 1 us; GATE sits at VSS in dropout and VOUT
       overshoots 20 to 33 %.
     - A dropout detector (MGD from VOUT, gate on GATE) empties the soft-start capacitor
       (Alrivo design failures, section 12, five attempts).
     - brownout bench, both modes, rows brownout_sleep_overshoot and brownout_active_overshoot.
     - CI: sleep 0.06 %, met; active 13.8 % at slow, unmet and pending.
   * - R-7
     - high
     - Steps to 5 mA from no load and from 10 uA undershoot 224 and about 190 mV at slow, because
       M4B can hand GATE only the current it carries.
     - Active keep-alive of 1.25 x IB per mirror half in alrivo_assist (Alrivo design failures,
       section 13, four attempts).
     - loadstep cases from 0.1 mA, no load and 10 uA in active, 10 uA in sleep, with settling
       times; rows step_from_noload, step_from_light, step_sleep and release_overshoot.
     - CI: 134.9 mV from no load, 103.7 mV from 10 uA, 134.0 mV in sleep, release
       83.6 mV (worst, slow).
   * - R-8
     - medium
     - The phase margins of 72 to 108 deg do not match a non-dominant pole at 2.2 x UGF, so the
       sizing was not the one asked for.
     - Equations, operating points and predicted against simulated poles in Alrivo loop design;
       the ratio is held above 2.2 by the loop-gain rows of R-4, not set to it.
     - ``make design-table`` at tt, slow and fast on the schematic.
     - Lowest simulated p2/UGF 2.75 (active, 10 uA, fast).
   * - R-9
     - medium
     - Sleep ground current 2.90 uA against 3 uA.
     - Divider units 20 % longer (0.83 uA), tail 7 x IB.
     - iq rows and the project row iq_sleep_target (2.7 uA at tt, 3.3 V).
     - CI: 2.65 uA.
   * - R-10
     - medium
     - MODE to active at 10 uA dips 45 to 52 mV.
     - The bleeder switch moved to the source side (Alrivo design failures, section 17).
     - modes rows at 10 uA in both directions.
     - CI: 20.7 mV to active, 9.9 mV to sleep (worst).
   * - R-11
     - medium
     - A 0.3 V VIN step in 1 us moves the output by up to 220 mV in sleep at 200 uA.
     - None found in three attempts (Alrivo design failures, section 11).
     - linestep row line_transient.
     - CI: 243 mV at slow, unmet and pending.

The extracted core was also run with 1.5 pF more on GATE at the slow corner, which raises the
gate capacitance by about half (DR-2, ``make review`` at commit 2005a3d). The 0.1 to 5 mA step then
undershoots 85.9 mV against 150 mV. The steps from light load are far more sensitive: 255 mV from
no load, 190 mV from 10 uA and 267 mV in sleep, all over their 150 mV rows. The pass device is
still a schematic with 0.2 pF of estimated gate wiring, so its drawn gate load must stay near
that estimate. The review run without the start-up kick still fails the bias, startup and iq
benches with an error line at the same commit.

6. Review of the changed plan
=============================

The changes above (degeneration, the assist and soft-start cells, the dropout detector and the
new benches) were given, with the specification and the plan, to a reviewer who had no part in
them. The review worked by hand calculation and small Python models, without circuit simulation.
Its findings and the runs that answer them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Run that covers it
   * - R-12
     - high
     - The dropout detector sees VOUT - GATE of 0.70 to 0.83 V at ss, -20 C, 1.6 V and 5 mA,
       close to its trip in a 0.8 V dip, so it may trip in regulation; in the dip its pull-down
       is weak.
     - Kept. In regulation at slow, 1.6 V and 5 mA, VOUT - GATE is 0.59 V and RD sits at 1 to
       7 mV (op runs on the schematic). The pull-down was widened to 40 um. A VIN lockout is
       the remaining route for the active brown-out.
     - dc at slow (lowest output 1.1971 V), loadstep at slow, brownout rows.
   * - R-13
     - high
     - The degeneration cuts the GATE sink at 150 mV of undershoot from about 12 to 7 uA at
       slow, 0.1 to 5 mA.
     - The boost sinks from both halves and the active keep-alive was added for R-7.
     - loadstep at every corner: 52.0 mV at slow.
   * - R-14
     - medium
     - The sleep ground current has no room for the new cells.
     - The new cells draw IB/80 (detector) and nothing in regulation (filter, keep-alive off in
       sleep).
     - iq at tt, 3.3 V: 2.65 uA.
   * - R-15
     - low
     - Tail-half mismatch now enters the offset through RS.
     - None needed: the halves are seven 40 um^2 units each, interleaved in one row.
     - vout mismatch rows (30 samples at tt): 1.1930 to 1.2081 V.
   * - R-16
     - low
     - The plan's loop equations and budgets no longer describe the design.
     - Alrivo loop design gives the equations with the degenerated Gm1 and the split node.
     - ``make design-table``.

7. Open rows and later findings
===============================

Three figures stay unmet after their recorded attempts and are printed as such by every sign-off
run, with their best figures below (schematic with the extracted alrivo_ea, sign-off run at
commit 1aac5d6, except where a best figure names its own run). None of them is eased.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Row
     - As built
     - Best
     - Attempts and reason
   * - line_transient (project row, 30 mV)
     - 243 mV at slow, sleep, 200 uA
     - 220 mV (sign-off run of the first cut)
     - Three attempts (Alrivo design failures, section 11). The pass device's output
       conductance moves its current with VIN faster than the sleep loop, at a UGF of 60 kHz,
       can follow.
   * - brownout_active_overshoot (project row, 5 %)
     - 13.8 % at slow
     - 6 % with a VIN-to-GATE capacitor that ruined the load steps (brownout run at slow,
       Alrivo design failures, section 12)
     - Five attempts (Alrivo design failures, section 12). GATE has to rise from near VSS
       while VIN returns in 1 us.
   * - psrr (stretch row of the specification, 30 dB)
     - 12.7 dB at slow
     - 20.2 dB at fast
     - Not pursued past the first cut: with a current-sink load the loop gain at 100 kHz is
       only 3 to 7. The model gives 12.7 dB at slow too (model, same run; Alrivo loop design,
       section 5).

The work on the model, the typical curves and the datasheet read the runs closely and found the
points below. None of them fails a row. They are recorded here, with what was done. Their figures
are at tt on the schematic with the extracted alrivo_ea, from the curve files of the start-up,
psrr and stb benches and from the load-step log (single-bench runs at commit abc9498; the same
benches of the sign-off run at commit 1aac5d6 drew the typical curves of the datasheet), unless a
finding names the model.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - ID
     - Finding
     - Action
   * - R-17
     - In active at tt, VOUT in the start-up bench rises to about 0.45 V near 5.5 us and sags
       to about 0.3 V before it rises to 1.2 V; sleep has a kink near 10 us. No row asks for a
       monotonic rise.
     - None yet. The overshoot and settling rows hold; a monotonic-rise row would need the bias
       and soft start to be reworked together.
   * - R-18
     - The supply rejection falls to about -1 dB near 10 MHz at tt, so supply ripple there is
       slightly amplified.
     - Recorded in the datasheet's typical curve. No row covers that frequency.
   * - R-19
     - The active loop gain at 10 uA has a notch near 80 MHz (about -97 dB), far above the
       crossover.
     - None; the margins are read below 10 MHz.
   * - R-20
     - The load-step bench's operating point warns of a singular matrix at the divider node
       NB2 and of r3_cmc resistors beyond their vmax; unlike dc, stb, psrr and noise, that
       bench has no node set.
     - None yet. The transient starts from the operating point that these warnings allow, and
       its end figures (bias and output rows) hold at every corner.
   * - R-21
     - The stb bench's gaindc figures are the loop gain at 10 Hz, the start of its sweep. In
       sleep the phase is already -73 deg there, so the DC loop gain is higher than printed.
     - The model gives the DC loop gain (model, t0 figures of the model bench, 68 to 94 dB in the
       sign-off run at commit 1aac5d6).
   * - R-22
     - The sign-off values of line_transient do not name the mode of each value, so the mode
       of the worst value is read from the bench's print order.
     - Recorded; the worst value (243 mV) is sleep at 200 uA in the bench's own log (sign-off
       run at commit 1aac5d6).

8. Review of the protection plan
================================

The current limit, the under-voltage lockout and the reference detector were first written as a
plan (Alrivo protection, in its form before commit 48e067f) and given, with the specification,
the locked limits and the plan of the regulator, to a reviewer who had no part in them. The review
worked by hand calculation and small Python models, without circuit simulation. Its findings, what
was done, and the runs that answer them are below. Figures marked CI come from the sign-off run at
the commit named in the README, on the schematic with the extracted alrivo_ea.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Run that covers it
   * - P-1
     - high
     - While the lockout empties the soft start, VREF carries 4.5 uA through its 20 kOhm and sags
       91 mV, which could turn the hysteresis negative and make the lockout chatter in a dip just
       below its threshold.
     - MVS opens the path from VREF to the soft start while UV is high, so the pin carries no
       current and the lockout compares VIN with the true VREF.
     - uvlo bench: exactly one transition each way (row uvlo_edges) and the hysteresis row at
       every corner; brownout dip to 20 mV below the falling threshold.
   * - P-2
     - high
     - The lockout is biased from a bias whose floor was estimated at 1.45 V at slow, so in dips
       to 0.8 V or just below the threshold the lockout might never assert.
     - The simulated core runs down to about 0.8 V at slow, and the falling threshold is found
       above it. The release needs bias current to charge DLY, and RST empties DLY, so UV is high
       whenever the bias is lost. After a collapse DLY rests near VIN plus a junction drop, which
       the skewed inverter reads as low.
     - brownout bench, dips to 0.8 V, 0.3 V and 20 mV below the falling threshold, both modes,
       every corner (row brownout_every_dip).
   * - P-3
     - medium
     - If MPB matched MPT, the follower would leave saturation above the threshold at slow, and UV
       would never assert on a falling VIN.
     - MPB is 160 times MPT in W/L and now biases only the PMOS copies; MPF offers the follower
       twice its current, so MNF's drain stays near VIN.
     - uvlo bench at every corner (rows uvlo_rising, uvlo_falling).
   * - P-4
     - high
     - The limit loop with a weak pull-up on NL has two high-impedance nodes; a model gave phase
       margins from -49 to +25 deg.
     - Adopted: MCL feeds the diode MLD and MCP mirrors it ten times into GATE, so GATE is the only
       slow node. The sense node is a port, so the loop can be opened there.
     - limit bench, Tian injection at NS, VOUT shorted and at 10 Ohm, both modes (rows
       limit_phase_margin, limit_gain_margin).
   * - P-5
     - medium
     - After the soft start is emptied, the input pair wakes only at VREFI near 0.85 to 0.92 V at
       slow, which leaves a dead zone and could push the start-up past 50 us.
     - No replica precharge: the start-up time at slow stays under 50 us. The dead zone is real
       and pulled VOUT below VSS through Cc (Alrivo design failures, section 30); MDIS now holds
       VOUT at VSS through it.
     - startup rows at every corner and VIN, startup_fall.
   * - P-6
     - low
     - The plan's sink ratio of 4 and its IB/20 per branch disagree.
     - The hysteresis sink is three units on top of one, switched by UV.
     - uvlo_hysteresis at every corner.
   * - P-7
     - low
     - The short-circuit current at fast has little margin once the overdrive of MCL and the
       sense device's VSD are counted.
     - Measured rather than estimated, at VIN 1.6 and 3.3 V at every corner.
     - short_circuit_current and limit_short_current.
   * - P-8
     - low
     - A 2 um sense device is not a copy of a 10 um pass finger.
     - Adopted: one 10 um finger in alrivo_pass, ratio 200, RSN 11.7 kOhm.
     - overload and limit benches.
   * - P-9
     - low
     - Gate lengths were not given for devices whose gates swing to the rails.
     - Every NMOS whose gate reaches VIN is at least 1 um long, and every PMOS whose gate reaches
       VSS at least 0.5 um (read of netlist/alrivo_uvlo.spice and netlist/alrivo_ilim.spice).
     - none needed beyond the read.

The reviewer also found sound: the ground-current budget of the three bias branches, the limit
staying off at 5 mA at slow and 1.6 V, the strength of MCP against the amplifier's pull-down, the
static threshold near 1.2 V at every corner, the small effect of MODE on the threshold, and the
output with VREF at 0 V. The review noted that the plan leans on the soft start, the keep-alive
sinks and the dropout detector, which the plan of the regulator does not describe.

9. Findings after the model and the drawn core
==============================================

The landed design was run as a new user would run it, with stress transients beyond the benches,
a loop-gain sweep over 14 loads per mode, a read of the model against its bench, and a read of the
layout and its extraction. Each finding below has its failing case, severity, fix, and the run or
row that covers it. Figures marked CI come from the sign-off run at the commit named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run or row
   * - R-23
     - fault
     - No current limit: 118 mA into 10 Ohm at 3.3 V, and 1.8 to 1.9 V on the output when the load
       returns to 5 mA.
     - alrivo_ilim: a sense finger, RSN into VOUT, MCL against VOUT, and a mirror into GATE, with
       SPLIT held at VIN and VREFI clamped while the limit acts (Alrivo protection, section 2).
     - overload and limit benches; rows short_circuit_current (VIN 1.6 and 3.3 V),
       limit_short_current, overload_release, limit_phase_margin, limit_gain_margin.
   * - R-24
     - fault
     - Brown-out to 0.8 V overshot 13.8 % in active at slow, and a dip to 0.3 V 9.2 %.
     - alrivo_uvlo parks GATE, empties the soft start and discharges VOUT below about 1.2 V
       (Alrivo protection, section 3).
     - uvlo bench (rows uvlo_rising, uvlo_falling, uvlo_hysteresis, uvlo_edges); brownout bench
       with three dips (brownout_every_dip, brownout_active_overshoot); iq rows.
   * - R-25
     - medium
     - Start-up rose to 0.45 V and sagged to 0.3 V; with VREF at 0 V the output floated at 0.4 to
       0.6 V.
     - GATE parked until the bias runs, VIN is above the lockout and VREFI is above 0.5 V; VOUT
       held at VSS until then (Alrivo protection, section 4).
     - startup bench (rows startup_fall and vref_absent, both modes, every corner).
   * - R-26
     - medium
     - Transient benches starting at their final VIN began from false operating points.
     - Node sets in every such bench, the operating point found by a 200 us transient from
       power-up, loads with compliance, and the bias and output printed before the first event
       (Alrivo design failures, section 28).
     - rows loadstep_start_*, linestep_start_*, brownout_start_*, overload_start_*.
   * - R-27
     - medium
     - The model's agreement row could not fail: a halved gain gave 2.6 mV and a removed offset
       0.7 mV. Its phase margin lay 0.4 to 4.1 deg above stb.
     - Static part with named offset, gain, compression and conductances against the gate drive;
       compared at the dc bench's other VIN and temperatures; FB pole added; a transistor loop run
       at the stb loads. Planted in copies: a 1 % divider error is caught everywhere (12 to 14 mV),
       a halved gain at slow and fast (8.2 and 7.2 mV) but not at tt (3.5 mV), and a removed offset
       at no corner (1.2 to 4.6 mV), because the output moves only a few millivolts over VIN,
       temperature and load.
     - rows model_dc_vin_temp (5 mV) and model_pm_agreement (3 deg); pytest case for a halved
       gain.
   * - R-28
     - low
     - Doubling p2 or a one-step output solve failed no test; two asserts checked only the test's
       own arithmetic.
     - A closed-form p2 case, a convergence case with 20 mS of output conductance, and the two
       asserts replaced by checks against independent results.
     - model/test_regulator.py (61 cases pass; each new case fails against its planted slip in a
       copy).
   * - R-29
     - medium
     - With 100 ns edges the 0.1 to 5 mA step undershoots 470 mV at tt and 850 mV at slow.
     - The 1 us edge is a condition of use in the datasheet, with the load-side capacitance that
       faster edges need.
     - make edges (design/edges.sp), recorded in Alrivo records.
   * - R-30
     - low
     - The tail array was not common-centroid and the VREF channel's stubs crossed FB (9.6 fF).
     - Tail units mirrored about the reference with one straddling unit a side (both centroids
       0.00 um); channel tracks only from stub to column, one free track between FB and VREF
       (1.78 fF). DRC 0, LVS match, cell 107.8 x 126.2 um.
     - signoff run of signoff/alrivo_ea.toml at commit 8ebaf5e: SIGNOFF PASS, ea_gain unchanged.
   * - R-31
     - low
     - The line-step record counted the first cut as an attempt; the yield was a Gaussian
       extrapolation; the EN deglitch was not stated.
     - The bound of a 60 kHz loop with 100 pF is written and a third attempt made (Alrivo design
       failures, section 11); the datasheet gives the sigma distance of the nearest sample and
       states that EN has no deglitch.
     - line_transient stays pending.
   * - R-32
     - medium
     - make sim stopped at the linestep bench and printed no table.
     - make sim runs every bench in one signoff sim over all cores, prints every row and the
       pending list, and fails only when signoff sim does.
     - make sim in a clean clone.
   * - R-33
     - low
     - Documents left the phase margins' loop break unnamed, promised a ride-through of dips above
       the lockout, and omitted load-side capacitance, sleep steps from no load and start-up under
       mismatch.
     - Stated in the datasheet, README and protection.
     - None, documents only.

