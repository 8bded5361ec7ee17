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
It comes from ``make design-table``, which runs design/opinfo.sp with ``signoff sim --schematic``
at each locked corner and prints @n[gm], @n[ids], @n[gmb], @n[gds] and @n[cgg] of the devices.
Currents are in uA, transconductances in uS (gm_p in mS), C1 in pF (the 20 pass segments' gate
capacitance).

======  ==========  =====  =====  ======  =====  =====  =======  =======  ====  =====  ====
Corner  Case        ID1    gm1    gm/ID1  ID4B   gms4B  gm/ID4B  gm/ID3B  IDp   gm_p   C1
======  ==========  =====  =====  ======  =====  =====  =======  =======  ====  =====  ====
tt      sleep 10u   0.566  9.5    16.8    0.618  23.1   25.4     25.4     10.8  0.274  1.44
tt      sleep 200u  0.565  9.49   16.8    0.618  23.1   25.4     25.4     201   3.89   2.03
tt      active 10u  5.35   40.4   7.56    10.6   282    18.3     18.3     21.4  0.531  1.5
tt      active 5m   5.29   40.1   7.59    10.6   281    18.3     18.3     5010  33.4   2.92
slow    sleep 10u   0.317  6.76   21.3    0.343  15.3   30.4     30.5     10.6  0.318  1.4
slow    sleep 200u  0.317  6.75   21.3    0.343  15.3   30.5     30.5     201   4.31   2.08
slow    active 10u  3.02   29.8   9.88    6.24   207    22.9     22.9     16.7  0.493  1.45
slow    active 5m   2.97   29.5   9.94    6.22   207    22.9     22.9     5010  34.1   2.96
fast    sleep 10u   1.11   13.8   12.5    1.22   37.6   20.7     20.7     11.2  0.236  1.51
fast    sleep 200u  1.1    13.8   12.5    1.22   37.5   20.7     20.7     201   3.41   2.01
fast    active 10u  10.3   55.3   5.38    19.3   395    14.0     14.1     31.1  0.636  1.58
fast    active 5m   10.1   54.8   5.41    19.3   396    14.1     14.1     5020  31.3   2.97
======  ==========  =====  =====  ======  =====  =====  =======  =======  ====  =====  ====

The pair works at gm/ID 5.4 to 9.9 in active, below the 12 to 15 of the plan, because W/L = 2
keeps the tail node above 0.1 V at the slow corner. The mirror's bottom halves work near weak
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
tt      sleep 10u   4.63   90.0  538   1020   1790       788       19.9         8.76        93.0
tt      sleep 200u  4.6    89.3  537   3220   18100      2760      202          30.9        97.1
tt      active 10u  27.7   557   6790  4850   3240       2420      5.81         4.35        76.1
tt      active 5m   28.7   575   6760  27500  105000     22200     182          38.6        90.9
slow    sleep 10u   3.03   58.1  353   904    2160       697       37.2         12.0        96.1
slow    sleep 200u  3.01   57.8  352   2730   19800      2260      343          39.0        98.3
slow    active 10u  19.0   377   4930  4080   3160       2340      8.39         6.23        81.4
slow    active 5m   19.1   377   4890  23700  107000     18500     285          48.9        91.9
fast    sleep 10u   7.54   149   890   1180   1450       847       9.75         5.69        87.0
fast    sleep 200u  7.53   148   886   3870   15800      3420      107          23.1        95.5
fast    active 10u  40.6   832   9720  6120   3600       2530      4.32         3.04        70.3
fast    active 5m   43.7   890   9680  31300  94900      25900     107          29.2        89.3
======  ==========  =====  ====  ====  =====  =========  ========  ===========  ==========  ====

The simulated non-dominant pole follows f0, the split-node pair, at 0.72 to 0.88 times f0 in
every case but active at 10 uA, where fp2 and f0 lie close together and the simulated pole sits at
0.70 to 0.75 times fp2. The ideal split node places fp2 3.7 to 8.8 times too high at full load, and
1.7 to 3.1 times too high in sleep at 10 uA, so fp2 alone is no guide to the margins of this loop.

4. The 2.2 x UGF rule
=====================

The first stage is not sized to place the non-dominant pole at 2.2 times the UGF. The lowest ratio
is 3.0, in active at 10 uA at the fast corner (70.3 deg). Moving it down to 2.2 means a UGF about
1.4 times higher there, from a larger Gm1 or a smaller Cc. Both push the UGF toward the split-node
pair at f0 while fz stays where it is: with Cc halved, the highest loop gain above 3 x UGF rose to
-4.6 dB in sleep and the phase margin at fast and 10 uA fell to 45 deg (Alrivo design failures,
section 14). The project rows on that loop gain (-6 dB) and on \|1 + T\| (0.5) therefore set the
sizing, and the margin above 2.2 is spent on them. In sleep the ratio is 5.7 to 49 for the same
reason, with RS halving Gm1.
