================
Alrivo datasheet
================

.. |curves_run| replace:: signoff run at commit 65d16ce

1. Description
==============

Alrivo is a capacitor-less low-dropout regulator for the sensor core of a wearable patch, delivered
as a hard macro in IHP SG13G2. It holds a 1.2 V output without trim from an input of 1.6 to 3.3 V
over -20 to 85 C, which are the ranges of the Alrivo specification. The only output capacitor is a
MIM capacitor on the macro, so the sensor core needs none of its own.

A MODE pin selects one of two load ranges. Sleep mode carries 10 to 200 uA on a ground current of
a few microamps, and active mode carries 10 uA to 5 mA with a faster loop (Alrivo specification).
An EN pin turns the regulator off. Both pins are referred to VIN, and the reference VREF is
supplied from outside the macro. A current limit holds the output current into a short near 7 to
12 mA, an under-voltage lockout switches the regulator off below about 1.2 V of VIN, and the output
stays at VSS while VREF is absent (section 6).

The loop is compensated indirectly. The compensation capacitor Cc is taken from VOUT into the
low-impedance split node of the error amplifier's load, so no capacitor bridges the pass gate and
the right-half-plane zero of Miller compensation is absent. The loop design is given in the Alrivo
loop design, sections 1 to 3.

2. Block diagram
================

VREF reaches the error amplifier through a soft start, which follows it with a time constant of a
few microseconds and is emptied at every enable and cold start. The error amplifier compares the
filtered reference with FB, a fixed fraction of VOUT, and drives GATE, the common gate of the pass
device. The pass device carries the load current from VIN to VOUT. A beta-multiplier bias with its
own start-up feeds the amplifier, the soft start and the assist block, and MODE scales its output
tenfold. The assist block helps the amplifier when it is far off balance or while VIN moves. The
current limit senses the pass current in one finger of the pass array and raises GATE above its
limit. The lockout and the reference detector park GATE at VIN, empty the soft start and hold VOUT
at VSS until VIN, the bias and the reference allow the loop to run.

The macro contains the nine cells below. Only alrivo_ea is drawn, and the others are schematics
with estimated wire loads.

=============  =========  ========================================================================
Cell           State      Contents
=============  =========  ========================================================================
alrivo_bias    schematic  beta-multiplier bias and start-up latch, IB x1 in sleep and x10 in
                          active, 10 uA bleeder on VOUT in active
alrivo_ss      schematic  RC soft start of the reference (0.2 MOhm, 20 pF), reset and dropout
                          detector
alrivo_ea      drawn      NMOS input pair on a split-length PMOS mirror, tail of 7 x IB,
                          degeneration of 150 kOhm (sleep) or about 9.4 kOhm (active), Cc of 7.5 pF
                          from VOUT to SPLIT
alrivo_assist  schematic  dynamic tail boost, VIN slew detector, active keep-alive
alrivo_pass    schematic  20 hv PMOS segments of 100 um by 0.5 um, a 10 um sense finger, GATE
                          pulled to VIN by EN low
alrivo_fb      schematic  rhigh divider, FB = VOUT / 1.2, 1.44 MOhm, 0.79 pF feed-forward
alrivo_cout    schematic  100 pF of cap_cmim in twelve plates of 75 um by 75 um
alrivo_ilim    schematic  current limit: sense resistor, NMOS detector on VOUT, mirror into GATE,
                          SPLIT hold and reference clamp during the limit
alrivo_uvlo    schematic  under-voltage lockout on VIN referred to VREF, release delay, reference
                          detector, GATE park, soft-start reset and VOUT discharge
=============  =========  ========================================================================

Every device that can see VIN is a thick-oxide sg13_hv MOS. Resistors are rhigh and capacitors
are cap_cmim.

3. Pins
=======

The macro has six pins, listed below in the order of the alrivo_ldo subcircuit.

====  =========  ==========  ==============================================================================
Pin   Direction  Level       Function
====  =========  ==========  ==============================================================================
VIN   supply     1.6 to 3.3  input supply and n-well of every PMOS
VOUT  output     1.2         regulated output, with the 100 pF of alrivo_cout on the macro
VSS   ground     0           ground and substrate
VREF  input      1.0         reference, filtered on the macro before it reaches the amplifier
EN    input      VSS or VIN  high enables the regulator, low holds the bias off, parks GATE and discharges VOUT
MODE  input      VSS or VIN  low selects sleep, high selects active (IB x10, less degeneration, bleeder)
====  =========  ==========  ==============================================================================

Levels are in volts. EN and MODE have no pull-up or pull-down on the macro, so they must always be
driven. EN has no deglitch: any low pulse long enough to reset the bias latch restarts the
regulator from VSS with its soft start, which takes 13.6 to 37.2 us to reach 98 % (schematic, the
enable-time row of section 5).

4. Operating conditions
=======================

4.1 Absolute maximum ratings
----------------------------

No absolute maximum ratings have been characterised for the macro. No simulation takes VIN above
3.3 V or a pin outside VSS to VIN, and the ratings of the kit's thick-oxide devices bound whatever
ratings are set later.

4.2 Recommended operating conditions
------------------------------------

The table below gives the conditions under which the electrical characteristics hold. They are
the conditions of the testbenches, and the levels of EN, MODE and VREF are given as the testbenches
drive them.

====================  =====  =====  =====  ====  ================================================================
Parameter             Min    Typ    Max    Unit  Conditions
====================  =====  =====  =====  ====  ================================================================
VIN                   1.6    2.5    3.3    V
Temperature           -20    27     85     C
Load current, sleep   10            200    uA    no load is also run for stability, start-up and ground current.
                                                 Load steps start from 10 uA or more, and a step from no load
                                                 takes the output far below 1.17 V
Load current, active  0.01          5      mA    no load is also run, with the 10 uA bleeder on VOUT
Load step edge        1                    us    every load step; faster edges need load-side capacitance (section 6.4)
VIN ramp                     10            us    from 0 V at start-up
VIN step edge                1             us    0.3 V line steps, and the dips to 0.8 V, 0.3 V and below the lockout
EN and MODE, high            VIN                 through 10 kOhm, with 1 us edges where they switch
EN and MODE, low             VSS                 through 10 kOhm, with 1 us edges where they switch
VREF                         1.00          V     through a source resistance of 20 kOhm; with VREF absent VOUT stays at VSS
Capacitance on VOUT                 0      pF    beyond the 100 pF on the macro, since the load is a current sink
====================  =====  =====  =====  ====  ================================================================

The 20 kOhm source resistance of VREF is part of the noise figure, as in the application. The
thresholds of EN and MODE have not been characterised.

5. Electrical characteristics
=============================

Phase margins of the regulation loop are those of the loop opened at FB, with the local loop
through Cc closed. A break at the pass gate opens that local loop as well and reads below 45 deg at
full load.

.. include:: datasheet_tables.rst

6. Protection and conditions of use
===================================

The figures of this section are rows of section 5 (schematic with the extracted alrivo_ea, over
the three corners and both modes) unless a run is named. The design is given in Alrivo protection.

6.1 Current limit
-----------------

A sense finger in the pass array carries 1/200 of the pass current, and the limit raises GATE once
its drop across 11.7 kOhm reaches an NMOS threshold. Into a short of VOUT the output current is
7.3 to 12.2 mA over the corners at VIN 1.6 and 3.3 V, against 20 mA, and it is higher at a
regulated output because of body effect. The limit cannot act at 5 mA. The output capacitor
empties into a short in nanoseconds before the limit holds. When a short or a 10 Ohm overload is
removed, the output rises again along the soft start from about 0.5 to 0.85 V and overshoots by
less than 0.1 %, in both modes and to 5 mA or 10 uA of load. The limit loop has at least 61.7 deg
of phase margin and 24.9 dB of gain margin. The pass device dissipates at most 3.3 V times the
short-circuit current while the short lasts.

6.2 Under-voltage lockout
-------------------------

Below its threshold the lockout parks GATE at VIN, empties the soft start, disconnects VREF from it
and discharges VOUT. On a VIN ramp of 1.2 V/ms it releases at 1.27 to 1.38 V and asserts at 1.11
to 1.18 V, with 147 to 204 mV of hysteresis, the same in both modes. After every dip below it, to
0.8 V, to 0.3 V or to 20 mV below its falling threshold, the output restarts from VSS with the soft
start and overshoots by at most 0.06 %. A dip that stays above the falling threshold is not caught
by the lockout, and VIN's return moves the output as a line step does (section 9), far beyond 5 %.

6.3 Start-up, VREF and EN
-------------------------

During a VIN ramp VOUT stays at VSS until the bias runs, VIN is above the lockout and the filtered
reference exceeds about 0.5 V, and then rises along the soft start. It falls by no more than 7.7 mV
before it settles. With VREF held at 0 V the output stays below 6.1 mV. EN low parks GATE and
discharges VOUT as the lockout does.

6.4 Load edges faster than 1 us
-------------------------------

The load-step rows hold for edges of 1 us, which is a condition of use. At 100 pF the output cannot
carry a faster step until the loop has moved GATE, so the undershoot grows as the edge shortens.
The table below gives the undershoot of the 0.1 to 5 mA step in active mode at the slow corner
against edge time and capacitance added on the load side of VOUT (schematic with the extracted
alrivo_ea, make edges, Alrivo records, section 9).

=====================  ======  ======  ======  ======  ======  ======
Edge time               none   100 pF  300 pF  1 nF    3 nF    10 nF
=====================  ======  ======  ======  ======  ======  ======
1 us                    53.1
300 ns                  199.7   175.0   152.3   129.0
100 ns                  868.7           522.0   303.4   166.8   98.6
=====================  ======  ======  ======  ======  ======  ======

Undershoots are in mV against the 150 mV of the specification's row. Edges of 300 ns therefore need
about 1 nF on the load side, and edges of 100 ns about 10 nF, at the slow corner. The added
capacitance also slows the loop, and with 1 nF its phase margin in active mode at 10 uA falls below
45 deg.

7. Model
========

A Python model of the static errors and the loop is fitted at each corner by the model bench of
every sign-off run, from block runs of the same netlists as the tables (Alrivo loop design, section
5). Its rows in section 5 are labelled model. The bench holds it to the transistors at points that
its fit does not use. The table below gives the largest differences at each corner (model against
the schematic with the extracted alrivo_ea, sign-off run at the commit named in the README). The
transistor output over load comes from a load ramp of 400 us, which stays within about 1 mV of DC.

==================================================================  =====  =====  =====  ======
Comparison                                                          tt     slow   fast   Limit
==================================================================  =====  =====  =====  ======
Output over load, corner's own VIN and temperature (mV)             0.76   0.97   0.58   5
Output over load, VIN 1.6 and 3.3 V, -20, 27 and 85 C (mV)          1.18   1.84   2.51   5
Phase margin, six loads per mode and no load, loop broken at FB     0.31   0.22   0.44   3 deg
==================================================================  =====  =====  =====  ======

The second line predicts the other points from each corner's own fit, through the fitted line
sensitivity, temperature coefficients and conductances. Outside CI, ``make model-records`` runs
the model over the whole VIN, temperature, load and mode grid with a longer mismatch run, over
load in fine steps and over frequency (Alrivo records, sections 6 to 8, made with the model of
commit 1aac5d6 and not repeated since).

The output window over mismatch is judged on samples rather than extrapolated. In the 30 fixed
seeds of the sign-off run at tt, at VIN 1.6 and 3.3 V over each mode's load range, the lowest
output is 1.1917 V and the highest 1.2102 V. With the sigma of those samples at 3.3 V (2.74 mV for the
lowest output and 2.84 mV for the highest), the nearest sample lies 7.9 sigma above 1.17 V and
7.0 sigma below 1.23 V. Thirty samples cannot show a yield beyond that distance. In the 300-sample
run outside CI, with a sigma of 3.22 mV for both figures at 3.3 V, the nearest samples lie
5.2 sigma above 1.17 V and 5.3 sigma below 1.23 V (schematic with the extracted alrivo_ea, make
mismatch at commit 2005a3d, before the current limit and the lockout were added, Alrivo records,
section 4).

8. Typical curves
==================

The curves below are taken at the tt corner (tt, 2.5 V, 27 C) on the schematic with the extracted
alrivo_ea, the same netlist as the tables of section 5.

.. figure:: curve_vout_load.png
   :alt: VOUT against load current in sleep and active mode

   VOUT against load current in each mode. Schematic with the extracted alrivo_ea, tt,
   |curves_run|.

.. figure:: curve_loop_sleep.png
   :alt: Loop gain magnitude and phase in sleep mode

   Loop gain in sleep mode at 10 uA and 200 uA, magnitude and phase. Schematic with the extracted
   alrivo_ea, tt, |curves_run|.

.. figure:: curve_loop_active.png
   :alt: Loop gain magnitude and phase in active mode

   Loop gain in active mode at 10 uA and 5 mA, magnitude and phase. Schematic with the extracted
   alrivo_ea, tt, |curves_run|.

.. figure:: curve_loadstep.png
   :alt: VOUT and load current for the 0.1 to 5 mA load step

   VOUT and load current for a load step from 0.1 to 5 mA and back with 1 us edges, active mode.
   Schematic with the extracted alrivo_ea, tt, |curves_run|.

.. figure:: curve_startup.png
   :alt: VIN and VOUT at start-up in both modes

   VIN and VOUT after a 10 us VIN ramp at no load, in each mode. Schematic with the extracted
   alrivo_ea, tt, |curves_run|.

.. figure:: curve_psrr.png
   :alt: PSRR against frequency

   PSRR against frequency at 5 mA, active mode. Schematic with the extracted alrivo_ea, tt,
   |curves_run|.

.. figure:: curve_noise.png
   :alt: Output noise density against frequency

   Output noise density against frequency in active mode. Schematic with the extracted alrivo_ea,
   tt, |curves_run|.

9. Unmet figures
================

Two rows of section 5 miss their limits. The line step is a row of the project's own and stands on
the pending list of the sign-off after its recorded attempts. The PSRR row is a stretch row of the
specification, printed but gating nothing.

PSRR at 100 kHz and 5 mA in active mode is 12.6 dB at the slow corner and 20.2 dB at fast
(schematic, section 5), against the stretch limit of 30 dB. The loop gain left at 100 kHz is too
small to reject more, and no attempt to raise it has been made (Alrivo design review, section 1).

A VIN step of 0.3 V in 1 us moves the output by up to 245 mV in sleep at 200 uA at the slow corner
(schematic, section 5), against 30 mV. The pass device changes its current through its output
conductance faster than a sleep loop of about 60 kHz can follow, and that loop with 100 pF bounds
the excursion well above 30 mV within the sleep ground current. The lowest figure recorded is
220 mV, in the sign-off run of the first cut, and the three attempts since gave 240.3, 239.3 and
245.9 mV (schematic, linestep runs at the slow corner, Alrivo design failures, section 11).

10. Size and layout
===================

The drawn core alrivo_ea is 107.8 um by 126.2 um, and the LVS check of its sign-off gives an area
of 13 608 um\ :sup:`2` (extracted, signoff run of signoff/alrivo_ea.toml at commit 8ebaf5e). The
other six cells are not drawn yet, so the area of the macro is not known. The twelve plates of
alrivo_cout alone cover 67 500 um\ :sup:`2` in its schematic at commit 1aac5d6.

The reference pair (XMBA, XMBB) sits at the centre of the tail row. The fourteen tail units are
mirrored about it, and one unit on each side carries a finger of each half with the source strip
between them, because seven whole units a half cannot share a centroid. Above the input pair the
FB and VREF channel tracks run only from their gate stubs to the columns, with one free track
between them. The table below gives the figures that follow from this floorplan.

=====================================  =========  ====  ============================================
Figure                                 Value      Unit  Source
=====================================  =========  ====  ============================================
TA fingers, centroid from reference    0.00       um    GDS of make gds at commit 8ebaf5e
TAIL fingers, centroid from reference  0.00       um    GDS of make gds at commit 8ebaf5e
Coupling between VREF and FB           1.78       fF    signoff extract signoff/alrivo_ea.toml at
                                                        commit 8ebaf5e
=====================================  =========  ====  ============================================

.. figure:: alrivo_ea_layout.png
   :alt: Layout of alrivo_ea

   The drawn core alrivo_ea, with Cc at the top, the mirror in the middle and the tail, input
   pair and degeneration at the bottom. Drawn layout (the netlist extracted from it is the one
   simulated), picture drawn by make layout-png from the layout script at commit 8ebaf5e.

11. Not yet characterised
=========================

The pass device, the divider, the soft start, the assist block, the bias, the output capacitor, the
current limit and the lockout are schematics with estimated wire loads, so every figure of section
5 except the gain of alrivo_ea can move once they are drawn and extracted. The gate load of the pass device matters
most. With 1.5 pF more on GATE at the slow corner, the load steps from light load rise to 190 to
267 mV (schematic with the extracted alrivo_ea, make review at commit 2005a3d, Alrivo design
review, section 5), over their 150 mV rows, so the drawn pass device must keep its gate load near
the estimate.

The items below have not been characterised at all.

- Absolute maximum ratings, and the switching thresholds of EN and MODE.
- Loads that are not current sinks, beyond the 10 Ohm overload.
- Mismatch on transients, and at any corner other than tt. At the slow corner mismatch can take
  the start-up past 50 us.
- VIN edges faster than 1 us, and repeated VIN steps or dips.
- The skewed process corners sf and fs.

Outside the sign-off, the shortest testbench of each block was run at six crossings of process,
VIN, temperature and passives, and the dc testbench at tt with 300 mismatch samples (schematic with
the extracted alrivo_ea, make crossings and make mismatch at commit 2005a3d). Every row held at
every crossing, and the output stayed within 1.1868 to 1.2128 V over the 300 samples (Alrivo
records, sections 3 and 4).
