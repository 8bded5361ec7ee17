================
Alrivo datasheet
================

.. |curves_run| replace:: signoff run at commit 1aac5d6

1. Description
==============

Alrivo is a capacitor-less low-dropout regulator for the sensor core of a wearable patch, delivered
as a hard macro in IHP SG13G2. It holds a 1.2 V output without trim from an input of 1.6 to 3.3 V
over -20 to 85 C, which are the ranges of the Alrivo specification. The only output capacitor is a
MIM capacitor on the macro, so the sensor core needs none of its own.

A MODE pin selects one of two load ranges. Sleep mode carries 10 to 200 uA on a ground current of
a few microamps, and active mode carries 10 uA to 5 mA with a faster loop (Alrivo specification).
An EN pin turns the regulator off. Both pins are referred to VIN, and the reference VREF is
supplied from outside the macro.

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
tenfold. The assist block helps the amplifier when it is far off balance or while VIN moves.

The macro contains the seven cells below. Only alrivo_ea is drawn, and the others are schematics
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
alrivo_pass    schematic  20 hv PMOS segments of 100 um by 0.5 um, GATE pulled to VIN by EN low
alrivo_fb      schematic  rhigh divider, FB = VOUT / 1.2, 1.44 MOhm, 0.79 pF feed-forward
alrivo_cout    schematic  100 pF of cap_cmim in twelve plates of 75 um by 75 um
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
EN    input      VSS or VIN  high enables the regulator, low holds the bias off and parks GATE at VIN
MODE  input      VSS or VIN  low selects sleep, high selects active (IB x10, less degeneration, bleeder)
====  =========  ==========  ==============================================================================

Levels are in volts. EN and MODE have no pull-up or pull-down on the macro, so they must always be
driven.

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
Load current, sleep   10            200    uA    no load is also run for stability, start-up and ground current
Load current, active  0.01          5      mA    no load is also run, with the 10 uA bleeder on VOUT
Load step edge               1             us    every load step
VIN ramp                     10            us    from 0 V at start-up
VIN step edge                1             us    0.3 V line steps, and the brown-out to 0.8 V and back
EN and MODE, high            VIN                 through 10 kOhm, with 1 us edges where they switch
EN and MODE, low             VSS                 through 10 kOhm, with 1 us edges where they switch
VREF                         1.00          V     through a source resistance of 20 kOhm, present before VIN rises
Capacitance on VOUT                 0      pF    beyond the 100 pF on the macro, since the load is a current sink
====================  =====  =====  =====  ====  ================================================================

The 20 kOhm source resistance of VREF is part of the noise figure, as in the application. The
thresholds of EN and MODE have not been characterised.

5. Electrical characteristics
=============================

.. include:: datasheet_tables.rst

6. Model
========

A Python model of the static errors and the loop is fitted at each corner by the model bench of
every sign-off run, from block runs of the same netlists as the tables (Alrivo loop design, section
5). Its rows in section 5 are labelled model. The bench holds it to the transistors at points that
its fit does not use. The table below gives the largest differences at each corner (model against
the schematic with the extracted alrivo_ea, signoff sim at commit bc83757).

==================================================================  =====  =====  =====  ======
Comparison                                                          tt     slow   fast   Limit
==================================================================  =====  =====  =====  ======
Output over load, corner's own VIN and temperature (mV)             0.001  0.003  0.006  5
Output over load, VIN 1.6 and 3.3 V, -20, 27 and 85 C (mV)          1.18   1.20   2.55   5
Phase margin, six loads per mode and no load, loop broken at FB     0.23   0.18   0.30   3 deg
==================================================================  =====  =====  =====  ======

The second line predicts the other points from each corner's own fit, through the fitted line
sensitivity, temperature coefficients and conductances. Outside CI, ``make model-records`` runs
the model over the whole VIN, temperature, load and mode grid with a longer mismatch run, over
load in fine steps and over frequency (Alrivo records, sections 6 to 8). Over the 27 points of
that grid, with a sigma of 3.5 to 3.7 mV from 30 seeds per mode, the model predicts an untrimmed
yield in 1.17 to 1.23 V that rounds to 100.0000 %, the largest loss being 1.3e-4 ppm at fast,
3.3 V and 85 C (model, make model-records at commit 1aac5d6 on the sign-off run at the same
commit).

7. Typical curves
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

8. Unmet figures
================

Three rows of section 5 miss their limits. The line step and the active brown-out are rows of the
project's own, and both stand on the pending list of the sign-off after their recorded attempts.
The PSRR row is a stretch row of the specification, printed but gating nothing.

PSRR at 100 kHz and 5 mA in active mode is 12.7 dB at the slow corner, 16.3 dB at tt and 20.2 dB
at fast (schematic, signoff run at commit 1aac5d6), against the stretch limit of 30 dB. The best
figure is therefore the 20.2 dB of the fast corner. The loop gain left at 100 kHz is too small to
reject more, and no attempt to raise it has been made (Alrivo design review, section 1).

A VIN step of 0.3 V in 1 us moves the output by up to 243 mV in sleep at 200 uA at the slow corner
(schematic, signoff run at commit 1aac5d6), against 30 mV. The pass device changes its current
through its output conductance faster than the sleep loop can follow. The lowest figure recorded
is 220 mV, in the sign-off run of the first cut (schematic), before the degeneration lowered the
bandwidth of the sleep loop. The two attempts that followed gave 240.3 and 239.3 mV (schematic,
linestep runs at the slow corner, Alrivo design failures, section 11).

When VIN returns from 0.8 V in 1 us after 30 us in active mode, the output overshoots by 13.8 % at
the slow corner (schematic, signoff run at commit 1aac5d6), against 5 %. GATE must rise from near
VSS while VIN returns. The best figure recorded is 6.1 %, with a 10 pF MIM capacitor from VIN to
GATE that raised the load step from 0.1 mA to 744 mV and was withdrawn (schematic, brownout and
loadstep runs at the slow corner, Alrivo design failures, section 12). In sleep mode the same
brown-out stays within its limit.

9. Size and layout
==================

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

10. Not yet characterised
=========================

The pass device, the divider, the soft start, the assist block, the bias and the output capacitor
are schematics with estimated wire loads, so every figure of section 5 except the gain of
alrivo_ea can move once they are drawn and extracted. The gate load of the pass device matters
most. With 1.5 pF more on GATE at the slow corner, the load steps from light load rise to 190 to
267 mV (schematic with the extracted alrivo_ea, make review at commit 2005a3d, Alrivo design
review, section 5), over their 150 mV rows, so the drawn pass device must keep its gate load near
the estimate.

The items below have not been characterised at all.

- Absolute maximum ratings, and the switching thresholds of EN and MODE.
- Capacitance on VOUT beyond the macro's own 100 pF, and loads that are not current sinks.
- Mismatch on any transient, and at any corner other than tt.
- VIN edges faster than 1 us, and repeated VIN steps.
- The skewed process corners sf and fs.

Outside the sign-off, the shortest testbench of each block was run at six crossings of process,
VIN, temperature and passives, and the dc testbench at tt with 300 mismatch samples (schematic with
the extracted alrivo_ea, make crossings and make mismatch at commit 2005a3d). Every row held at
every crossing, and the output stayed within 1.1868 to 1.2128 V over the 300 samples (Alrivo
records, sections 3 and 4).
