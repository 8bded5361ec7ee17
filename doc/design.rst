=====================
Alrivo loop design
=====================

1. Loop
=======

The error amplifier is a single stage, a differential pair (M1 on FB, M2 on the filtered reference)
on a split-length PMOS mirror. The pass device is the second stage. Cc runs from VOUT to SPLIT, the
node between M4T and M4B, so the output's current reaches GATE only through the source of M4B. The
share that reaches GATE is

    eta = gms(M4B) / (gms(M4B) + gds(M4T))

where M4T runs in triode. With beta = 5/6 from the divider, C1 on GATE and C2 on VOUT (100 pF plus
Cc), the loop has these poles and zero:

    UGF = beta Gm1 / (2 pi eta Cc)
    fz  = gms(M4B) / (2 pi eta Cc)                     zero of the split node
    f0  = sqrt(gms(M4B) gm_p / (C1 C2)) / (2 pi)       Cc-M4B-GATE-pass-VOUT pair
    fp2 = eta gm_p Cc / (2 pi C1 (C2 + Cc))            non-dominant pole, ideal split node

The pair sits between the two tail halves with RS = 150 kOhm (sleep) or about 9.4 kOhm (active)
between its sources, so its transconductance is Gm1 = gm1 / (1 + gm1 RS / 2).

The divider has one 240 kOhm unit on top (G_t) and five below (G_b), with C_ff = 0.79 pF across
the top unit. With C_fb on FB (wire and the units' own capacitance) and C_in, the gate of M1 as
seen at FB, the feedback is

    beta(s) = (G_t + s C_ff) / (G_t + G_b + s (C_ff + C_fb + C_in))

C_ff places a zero at G_t / (2 pi C_ff), 840 kHz with the drawn values, close to the pole of the
FB node, so the two nearly cancel. What is left matters only near the active UGF.

The split node is not ideal. Above fz the current of Cc no longer follows VOUT's slope, the loop
gain stops falling, and the pair at f0 is damped by about fz / (2 f0). The loop gain near f0 is
then about UGF f0 / fz^2. Keeping it at -6 dB or less needs fz well above the UGF. Because
fz / UGF = gms(M4B) / (beta Gm1), and the pair and M4B carry the same current, the lever is Gm1.
The degeneration lowers Gm1, by about half in sleep and a quarter in active, without touching
gms(M4B).

2. Operating points
===================

The table below gives the devices behind the equations in each mode at 10 uA and at full load.
It comes from ``make design-table`` at commit 2005a3d, which runs design/opinfo.sp with
``signoff sim --schematic`` at each locked corner and prints @n[gm], @n[ids], @n[gmb], @n[gds] and @n[cgg] of the devices.
Currents are in uA, transconductances in uS (gm_p in mS), C1 in pF (the 20 pass segments' gate
capacitance).

======  ==========  =====  =====  ======  =====  =====  =======  =======  ====  =====  ====
Corner  Case        ID1    gm1    gm/ID1  ID4B   gms4B  gm/ID4B  gm/ID3B  IDp   gm_p   C1
======  ==========  =====  =====  ======  =====  =====  =======  =======  ====  =====  ====
tt      sleep 10u   0.567  10.4   18.3    0.619  23.1   25.4     25.4     10.8  0.274  1.44
tt      sleep 200u  0.566  10.3   18.3    0.619  23.1   25.4     25.4     201   3.89   2.03
tt      active 10u  5.41   45.6   8.43    10.7   283    18.3     18.3     21.4  0.531  1.5
tt      active 5m   5.35   45.3   8.47    10.6   283    18.3     18.3     5010  33.4   2.92
slow    sleep 10u   0.318  7.32   23.0    0.344  15.3   30.4     30.4     10.6  0.318  1.4
slow    sleep 200u  0.318  7.31   23.0    0.344  15.3   30.5     30.4     201   4.31   2.08
slow    active 10u  3.04   33.4   11.0    6.27   208    22.9     22.9     16.7  0.493  1.45
slow    active 5m   3      33.1   11.1    6.25   208    22.9     22.9     5010  34.1   2.96
fast    sleep 10u   1.11   15.2   13.7    1.22   37.7   20.7     20.7     11.2  0.236  1.51
fast    sleep 200u  1.11   15.2   13.7    1.22   37.6   20.7     20.7     201   3.41   2.01
fast    active 10u  10.5   63.2   6.01    19.6   399    13.9     14.0     31.1  0.635  1.58
fast    active 5m   10.4   62.6   6.05    19.5   399    14.1     14.1     5020  31.3   2.97
======  ==========  =====  =====  ======  =====  =====  =======  =======  ====  =====  ====

The pair works at gm/ID 6 to 11 in active, below the 12 to 15 of the plan, because W/L = 2.7
keeps the tail node above 0.1 V at ss and -20 C. The mirror's bottom halves work near weak
inversion (gm/ID 14 to 31) on purpose, for a high gms(M4B). The top halves, in triode, set the
mirror's matching.

3. Poles
========

The table below sets the equations against the simulated loop gain (Tian injection at FB) in the
same runs, in kHz. Gm1 is taken back from the simulated UGF with the formula above, so the UGF
column is the simulation. The simulated non-dominant pole is the frequency at which the phase
beyond the dominant pole's -90 deg reaches -45 deg. The Cc of both columns uses the typical MIM
density.

======  ==========  =====  ====  ====  =====  =========  ========  ===========  ==========  ====
Corner  Case        Gm1    UGF   fz    f0     fp2 pred.  fp2 sim.  p2/UGF pred  p2/UGF sim  PM
======  ==========  =====  ====  ====  =====  =========  ========  ===========  ==========  ====
tt      sleep 10u   4.84   94.1  539   1020   1790       785       19.1         8.35        92.9
tt      sleep 200u  4.81   93.4  538   3230   18100      2760      194          29.5        97.2
tt      active 10u  29.9   602   6820  4860   3240       2390      5.38         3.96        74.5
tt      active 5m   31.1   623   6790  27600  105000     22200     168          35.6        90.5
slow    sleep 10u   3.16   60.6  354   905    2160       696       35.7         11.5        96.2
slow    sleep 200u  3.14   60.2  353   2740   19800      2250      329          37.4        98.5
slow    active 10u  20.5   407   4940  4090   3160       2320      7.77         5.71        80.3
slow    active 5m   20.7   408   4910  23700  107000     18400     263          45.2        91.6
fast    sleep 10u   7.93   157   892   1180   1450       841       9.27         5.37        86.7
fast    sleep 200u  7.92   156   888   3880   15800      3420      101          21.9        95.6
fast    active 10u  44.1   904   9810  6140   3600       2480      3.98         2.75        68.3
fast    active 5m   47.7   973   9760  31500  94900      26000     97.5         26.8        88.9
======  ==========  =====  ====  ====  =====  =========  ========  ===========  ==========  ====

The simulated non-dominant pole follows f0, the split-node pair, at 0.71 to 0.88 times f0 in
every case but active at 10 uA, where fp2 and f0 lie close together and the simulated pole sits at
0.69 to 0.74 times fp2. The ideal split node places fp2 3.6 to 8.8 times too high at full load, and
1.7 to 3.1 times too high in sleep at 10 uA, so fp2 alone is no guide to the margins of this loop.

4. The 2.2 x UGF rule
=====================

The first stage is not sized to place the non-dominant pole at 2.2 times the UGF. The lowest ratio
is 2.75, in active at 10 uA at the fast corner (68.3 deg; schematic with the extracted alrivo_ea,
make design-table at commit 2005a3d). Moving it down to 2.2 means a UGF about
1.25 times higher there, from a larger Gm1 or a smaller Cc. Both push the UGF toward the split-node
pair at f0 while fz stays where it is: with Cc halved, the highest loop gain above 3 x UGF rose to
-4.6 dB in sleep and the phase margin at fast and 10 uA fell to 45 deg (Alrivo design failures,
section 14). The project rows on that loop gain (-6 dB) and on \|1 + T\| (0.5) therefore set the
sizing, and the margin above 2.2 is spent on them. In sleep the ratio is 5.4 to 45 for the same
reason, with RS halving Gm1.

5. Fitted model
===============

The Python package ``model`` writes the loop of section 1 with parameters fitted at each corner
from block runs of the cells that the benches simulate, the extracted alrivo_ea among them. The
command bench ``model`` of the sign-off runs it at tt, slow and fast. Its block runs are these:

* the forward path (the amplifier with every cell on its nets, the pass device as its load and
  VOUT held), its static transfer over each mode's gate range at the corner's VIN, at VIN + 0.1 V
  and at the corner's temperature plus and minus 10 K, and five small-signal runs at each load of
  the stb bench,
* the pass device's current over its gate drive at VOUT, at VOUT + 10 mV, at VIN + 0.1 V with the
  drive kept, and at plus and minus 10 K,
* the divider, with VOUT driven and with FB driven, and the output capacitor,
* an 8-seed mismatch run of the amplifier's offset with the divider's ratio.

The bench then runs the whole regulator from netlist/alrivo_ldo.spice: the closed-loop DC sweep
over each mode's load range at the corner's own VIN and temperature and at the other points of
the dc bench's output rows, and the loop gain, broken at FB as in the stb bench, at that bench's
six loads per mode and no load. None of these runs enters a fit.

5.1 Static part
---------------

The static model is

    VOUT  = (VREF + vd) / beta
    vd    = Vos + x / A0 + c2 x^2 + c3 6 Vk^3 E3(x / Vk) + k_line (VIN - VIN0) + k_temp (T - T0)
    x     = (VG - VIN) - (VGq - VIN0)
    E3(u) = e^u - 1 - u - u^2 / 2
    I_p   = I_p0(u - u_T (T - T0)) - gds_p (VOUT - VOUT0) + g_line (VIN - VIN0)
    I_p   = ILOAD + VOUT G_div + I_bleed

where u = VIN - VG is the pass device's gate drive and VIN0, T0 and VOUT0 = 1.2 V are those of the
fit. vd is the input error that the amplifier needs to hold GATE, Vos its value at VGq, the middle
of the mode's gate range, and A0 the gain there. Near VGq the compression is c2 x^2 + c3 x^3. Its
third-order term grows over the scale Vk toward the top of the gate range, where M4B leaves
saturation at light load. Where the range holds no such edge, as at the slow corner, the fit takes
Vk at the 10 V limit of its search and the term stays a cubic. The transfer fits within 11 uV at
every corner (model, signoff sim at commit bc83757).

Both the amplifier and the pass device are written against the gate drive rather than against VG,
because the mirror refers GATE to VIN. At constant drive GATE follows VIN, so k_line is only the
small remainder of the supply's effect, and the compression keeps to the part of the range where
it was fitted at every VIN. k_line and k_temp are the changes of vd at constant drive from the
runs at VIN + 0.1 V and at plus and minus 10 K. I_p0 is the pass current tabulated over the drive,
u_T the change of the drive per kelvin that keeps a given current, gds_p the output conductance
and g_line the line conductance at constant drive, each tabulated over the same drive. VIN and
VOUT are the pass device's source and drain, so g_line comes within 3 % of gds_p except near
dropout, at slow and 5 mA, where the 0.1 V step of VIN sees a steeper output characteristic than
the 10 mV step of VOUT (model block runs, signoff sim at commit bc83757).

The table below gives the fitted static parameters (model, signoff sim at commit bc83757).

======  ======  ========  =======  ========  ==========  ======  =============  =============
Corner  Mode    Vos (mV)  A0 (dB)  c2 (1/V)  c3 (1/V2)   Vk (V)  k_line (mV/V)  k_temp (uV/K)
======  ======  ========  =======  ========  ==========  ======  =============  =============
tt      sleep   0.25      47.2     0.00051   0.0012      0.114   0.016          -4.7
tt      active  0.56      39.4     0.00055   0.0020      0.148   0.018          -5.3
slow    sleep   0.12      47.1     -0.00058  0.0010      10      -0.025         -4.9
slow    active  0.04      37.8     -0.0035   0.0048      10      0.023          -7.6
fast    sleep   0.63      43.4     0.0056    0.018       0.054   0.28           -6.6
fast    active  1.70      36.6     0.0080    0.013       0.074   1.16           -3.4
======  ======  ========  =======  ========  ==========  ======  =============  =============

5.2 Loop
--------

The loop is

    T(s) = beta(s) Gm1(s) y_m(s) / (Y1(s) Y2(s) + Yc(s) y_m(s))

where beta(s) is the loaded divider of section 1, Gm1(s) = Gm1 / (1 + s / w_m) is fitted with GATE
shorted, Y1 = G1 + s C1 is the GATE node with VOUT held, Yc = s (Cgd + eta Cc / (1 + s / wz))
carries Cc's current through the split node to GATE, y_m = gm_p - s Cgd is the pass device, and Y2
is the VOUT node with GATE held, the divider and the output capacitor. Supply rejection follows
from the same nodes with VIN driven.

The divider's two runs give its unloaded ratio and the FB node's admittance Y_fb with VOUT held,
and the bench loads them by the pair's gate as beta(s) = ratio(s) Y_fb / (Y_fb + s C_in). C_in
comes from the current into FB with FB driven through 1 nF, fitted together with a small negative
capacitance from GATE through the tail. The loop leaves that term out, because the closed loop
swings GATE far less than the open forward path does. Over the three corners Y_fb is 3.5 to 7.5 uS with
0.91 to 1.07 pF, and C_in is 93 to 100 fF in sleep and 118 to 129 fF in active (model, signoff
sim at commit bc83757). The small-signal
runs start where the measured transfer carries each load's current, not where the fit places it,
so that they do not depend on the static part.

The table below gives the fitted loop at each corner (model, signoff sim at commit bc83757), with
the phase margin of the transistors from the bench's own loop-gain run in the same sign-off
simulation (Tian injection at FB, schematic with the extracted alrivo_ea). p2 is taken as in
section 3.

======  ==========  ========  ===========  ========  =========  ========  ======  ========  =============  =======
Corner  Case        Gm1 (uS)  eta Cc (pF)  fz (kHz)  UGF (kHz)  p2 (kHz)  p2/UGF  PM model  PM transistor  A0 (dB)
======  ==========  ========  ===========  ========  =========  ========  ======  ========  =============  =======
tt      sleep 10u   4.95      6.84         521       93.1       780       8.38    92.6      92.8           47.0
tt      sleep 200u  4.95      6.85         520       92.3       2698      29.21   96.9      97.1           47.2
tt      active 10u  34.4      6.64         6331      595.3      2352      3.95    74.1      74.1           38.9
tt      active 5m   34.5      6.68         6288      613.6      23878     38.91   90.1      90.0           39.4
slow    sleep 10u   3.51      7.61         312       59.8       694       11.60   96.0      96.1           47.2
slow    sleep 200u  3.51      7.62         311       59.4       2206      37.10   98.3      98.4           46.9
slow    active 10u  25.1      7.41         4244      402.6      2300      5.71    79.7      79.9           38.4
slow    active 5m   25.1      7.45         4204      402.1      19953     49.62   91.0      91.1           36.8
fast    sleep 10u   7.41      6.07         951       154.9      825       5.33    86.3      86.6           42.1
fast    sleep 200u  7.41      6.08         947       154.3      3348      21.70   95.2      95.5           44.4
fast    active 10u  48.4      5.86         9882      895.6      2423      2.71    67.9      67.9           32.4
fast    active 5m   48.5      5.92         9802      958.3      27926     29.14   88.6      88.4           38.0
======  ==========  ========  ===========  ========  =========  ========  ======  ========  =============  =======

Over the stb bench's six loads per mode and no load, the model's phase margin lies within 0.23,
0.18 and 0.30 degrees of the transistors' at tt, slow and fast (project row model_pm_agreement,
3 degrees). It lies up to 0.30 degrees below them in sleep and at most 0.23 degrees above them, in
active at 5 mA at fast. The bench's loop-gain run gives the margins of the stb bench, for example
46.6 degrees in sleep at no load at fast (schematic, the model bench at commit bc83757 and the stb
bench of the sign-off run at commit 1aac5d6). Without the pole of the FB node, the model's
margins lay 0.4 to 4.1 degrees above those of the stb bench (model, sign-off run at commit
1aac5d6), most at full load in active, where the UGF comes nearest to that pole.

A0 here is Gm1 / G1 with the assist's devices on GATE, so it lies below the drawn core's own gain
row (ea_gain, alrivo_ea alone), most in active, where the keep-alive sink loads GATE. At 100 kHz
and 5 mA in active, the model's supply rejection is 16.3, 12.7 and 20.2 dB at tt, slow and fast,
against 16.3, 12.7 and 20.2 dB from the psrr bench (schematic, sign-off run at commit 1aac5d6, on
the same netlists).

The fitted p2/UGF is lowest in active at 10 uA at the fast corner, 2.71, against the 2.2 of the
sizing rule. It is 3.95 at tt and 5.71 at slow, and 5.3 or more in sleep. The project rows
model_p2_sleep and model_p2_active hold it to 2.2 at every corner. Section 4 gives the reason the
first stage is not sized down to 2.2.

5.3 Static errors
-----------------

The static model and the closed-loop DC sweep of the whole regulator over each mode's load range
agree within 6.1 uV at every corner at the corner's own VIN and temperature (locked row model_dc,
5 mV). At VIN 1.6 and 3.3 V and -20, 27 and 85 C, the points of rows vout_low and vout_high, the
model fitted at the corner's own point and moved there by k_line, k_temp, u_T and the pass
device's conductances agrees within 1.18, 1.20 and 2.55 mV at tt, slow and fast (project row
model_dc_vin_temp, 5 mV). The largest differences lie in active at 10 uA and 85 C for tt (3.3 V)
and slow (1.6 V), and at 2 mA, 1.6 V and -20 C for fast, where k_line, taken at 3.3 V, is carried
over 1.7 V.

The table below gives the static errors from the same run (model, signoff sim at commit bc83757):
the agreement at the corner's own point and at the other points, the change of VOUT from the
lightest to the heaviest load, the largest distance of VOUT from VREF / beta over both modes
(project row model_static_error, 8 mV from the output-voltage budget), the spread of VOUT from the
mismatch run, and the window of lowest VOUT less 3 sigma to highest plus 3 sigma (project rows
model_window_low and model_window_high).

======  ===========  ===============  ===============  ================  ============  ==========  ================
Corner  Own (uV)     Other VIN and T  Load reg. sleep  Load reg. active  Static error  sigma (mV)  Window (V)
======  ===========  ===============  ===============  ================  ============  ==========  ================
tt      0.7          1.18 mV          -0.67 mV         -4.91 mV          3.29 mV       4.68        1.1843 to 1.2173
slow    2.8          1.20 mV          -0.58 mV         -5.61 mV          2.86 mV       4.60        1.1834 to 1.2167
fast    6.1          2.55 mV          -1.19 mV         -7.69 mV          6.63 mV       4.73        1.1848 to 1.2208
======  ===========  ===============  ===============  ================  ============  ==========  ================

The comparison at the other points was checked by planting changes in copies of the model code
(model, signoff sim at commit bc83757 with each change applied). The table below gives the
largest difference of each row.

===========================  ========================  ======================================
Change                       model_dc (mV)             model_dc_vin_temp (mV), tt, slow, fast
===========================  ========================  ======================================
divider ratio 1 % high       11.9, 11.9, 11.9          13.1, 12.1, 14.4
amplifier gain halved        2.6, 2.9, 3.8             3.5, 8.2, 7.2
offset removed               0.7, 0.1, 2.0             1.9, 1.1, 4.6
===========================  ========================  ======================================

The divider is caught everywhere, the gain at slow and fast only, and the offset nowhere. With
GATE referred to VIN, a change of VIN leaves the drive nearly where it was and does not exercise
the gain. Temperature and load move the drive, but through 1/A0 a halved gain adds only about as
much as VOUT itself moves over them, and only over the 105 K span of the slow and fast corners
does that pass 5 mV. The removed offset is itself 0.04 to 1.7 mV (the Vos column of section 5.1).
Neither error can show more than the few millivolts that VOUT moves over VIN, temperature and
load. The 5 mV of the row is the budget of the model's agreement and is left there.

The 8-seed sigma is a coarse estimate. The 300-sample transistor run at tt spans 1.1868 to
1.2128 V (schematic with the extracted alrivo_ea, make mismatch at commit 2005a3d, Alrivo
records), which the model's window contains. With 30 seeds per mode the model gives a sigma of
3.5 to 3.7 mV (model, make model-records at commit 1aac5d6, Alrivo records).
