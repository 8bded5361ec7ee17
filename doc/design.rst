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

======  ==========  =====  =====  ======  =====  ======  =======  =======  =====  =====  ====
Corner  Case        ID1    gm1    gm/ID1  ID4B   gms4B   gm/ID4B  gm/ID3B  IDp    gm_p   C1
======  ==========  =====  =====  ======  =====  ======  =======  =======  =====  =====  ====
tt      sleep 10u   0.566  9.50   16.8    0.618  23.1    25.4     25.4     10.8   0.274  1.44
tt      sleep 200u  0.565  9.49   16.8    0.618  23.1    25.4     25.4     201    3.89   2.03
tt      active 10u  5.32   40.3   7.57    5.82   175     20.7     20.7     21.7   0.539  1.50
tt      active 5m   5.30   40.2   7.58    5.81   175     20.8     20.8     5010   33.4   2.92
slow    sleep 10u   0.317  6.75   21.3    0.343  15.3    30.5     30.5     10.6   0.318  1.40
slow    sleep 200u  0.317  6.75   21.3    0.343  15.3    30.5     30.5     201    4.31   2.08
slow    active 10u  3.00   29.7   9.90    3.24   122     25.8     25.8     16.7   0.492  1.45
slow    active 5m   2.98   29.6   9.92    3.24   121     25.8     25.8     5010   34.1   2.96
fast    sleep 10u   1.11   13.8   12.5    1.22   37.6    20.8     20.8     11.2   0.236  1.51
fast    sleep 200u  1.10   13.8   12.5    1.22   37.5    20.8     20.8     201    3.41   2.01
fast    active 10u  10.2   55.0   5.40    11.2   262     16.0     16.1     32.0   0.654  1.58
fast    active 5m   10.1   54.8   5.41    11.2   262     16.1     16.1     5020   31.3   2.97
======  ==========  =====  =====  ======  =====  ======  =======  =======  =====  =====  ====

The pair works at gm/ID 5.4 to 9.9 in active, below the 12 to 15 of the plan, because W/L = 2
keeps the tail node above 0.1 V at the slow corner. The mirror's bottom halves work near weak
inversion (gm/ID 16 to 31) on purpose, for a high gms(M4B). The top halves, in triode, set the
mirror's matching.

3. Poles
========

The table below sets the equations against the simulated loop gain (Tian injection at FB) in the
same runs, in kHz. Gm1 is taken back from the simulated UGF with the formula above, so the UGF
column is the simulation. The simulated non-dominant pole is the frequency at which the phase
beyond the dominant pole's -90 deg reaches -45 deg. The Cc of both columns uses the typical MIM
density.

======  ==========  =====  ====  =====  =====  =========  ========  ===========  ==========  ====
Corner  Case        Gm1    UGF   fz     f0     fp2 pred.  fp2 sim.  p2/UGF pred  p2/UGF sim  PM
======  ==========  =====  ====  =====  =====  =========  ========  ===========  ==========  ====
tt      sleep 10u   4.63   87.0  520    1020   1850       829       21.3         9.5         94.0
tt      sleep 200u  4.61   86.5  519    3220   18700      2810      216          32.5        97.7
tt      active 10u  28.6   545   4000   3850   3470       2710      6.4          5.0         81.5
tt      active 5m   29.0   551   3980   21700  110000     18400     200          33.4        95.0
slow    sleep 10u   3.02   56.4  342    904    2230       726       39.6         12.9        96.9
slow    sleep 200u  3.01   56.1  342    2730   20400      2300      364          41.0        98.8
slow    active 10u  19.7   370   2750   3120   3310       2300      9.0          6.2         86.8
slow    active 5m   19.3   363   2730   18100  113000     14900     310          41.0        96.1
fast    sleep 10u   7.55   143   857    1180   1510       917       10.5         6.4         88.6
fast    sleep 200u  7.53   143   853    3870   16400      3490      115          24.4        96.3
fast    active 10u  42.5   821   6070   5050   3920       3170      4.8          3.9         75.7
fast    active 5m   44.2   850   6040   25500  101000     22300     118          26.3        93.2
======  ==========  =====  ====  =====  =====  =========  ========  ===========  ==========  ====

The simulated non-dominant pole follows f0, the split-node pair, at 0.78 to 0.90 times f0 in
every case but active at 10 uA, where fp2 and f0 lie close together and the simulated pole sits at
0.69 to 0.81 times fp2. The ideal split node places fp2 4.5 to 9 times too high at full load, and
2 to 3 times too high in sleep at 10 uA, so fp2 alone is no guide to the margins of this loop.

4. The 2.2 x UGF rule
=====================

The first stage is not sized to place the non-dominant pole at 2.2 times the UGF. The lowest ratio
is 3.9, in active at 10 uA at the fast corner (75.7 deg). Moving it down to 2.2 means a UGF about
1.8 times higher there, from a larger Gm1 or a smaller Cc. Both push the UGF toward the split-node
pair at f0 while fz stays where it is: with Cc halved, the highest loop gain above 3 x UGF rose to
-4.6 dB in sleep and the phase margin at fast and 10 uA fell to 45 deg (Alrivo design failures,
section 14). The project rows on that loop gain (-6 dB) and on |1 + T| (0.5) therefore set the
sizing, and the margin above 2.2 is spent on them. In sleep the ratio is 6.4 to 41 for the same
reason, with RS halving Gm1.
