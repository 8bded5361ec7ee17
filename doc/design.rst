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
is 2.75, in active at 10 uA at the fast corner (68.3 deg). Moving it down to 2.2 means a UGF about
1.25 times higher there, from a larger Gm1 or a smaller Cc. Both push the UGF toward the split-node
pair at f0 while fz stays where it is: with Cc halved, the highest loop gain above 3 x UGF rose to
-4.6 dB in sleep and the phase margin at fast and 10 uA fell to 45 deg (Alrivo design failures,
section 14). The project rows on that loop gain (-6 dB) and on \|1 + T\| (0.5) therefore set the
sizing, and the margin above 2.2 is spent on them. In sleep the ratio is 5.4 to 45 for the same
reason, with RS halving Gm1.
