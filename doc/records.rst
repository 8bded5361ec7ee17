==============================
Alrivo crossings and mismatch
==============================

Alrivo is the capacitor-less 1.2 V regulator of this project. CI signs it off at three locked
corners: tt (tt, 2.5 V, 27 C, typical passives), slow (ss, 1.6 V, -20 C, wcs) and fast (ff, 3.3 V,
85 C, bcs). This record holds two runs that stay outside CI. The first runs the shortest bench of
each block at the crossings of process, VIN, temperature and passives that the specification's
ranges allow and that the locked corners leave out. The second is a 300-sample mismatch run of the
dc bench at tt. Failures are recorded with the rest.

Every figure below comes from the schematic netlists with estimated wire loads. No layout has been
drawn or extracted. The netlists that were run are those of commit 5da5ae6
(5da5ae63952a8d0aca3abd97c8ab603f7a787a79), with no uncommitted change.

1. Runs
=======

Both runs are make targets. The table below gives the command that each target runs, the number
of ngspice runs behind it and its wall time on the 8-core machine, which was shared with other jobs
at the time. The crossings take one command for each bench and corner, 30 in all.

==================  =================================================================================  ============  ==========
Target              Command                                                                            ngspice runs  Wall time
==================  =================================================================================  ============  ==========
``make crossings``  ``signoff sim crossings/alrivo_crossings.toml BENCH --corner CORNER --samples 0``  84            7 min 2 s
``make mismatch``   ``signoff sim signoff/alrivo.toml dc --corner tt --samples 300``                   607           5 min 56 s
==================  =================================================================================  ============  ==========

The crossing corners are not in the locked limits, and nothing new may go in ``signoff/``, since CI
runs every configuration there. They are placed in ``crossings/alrivo_crossings.toml``, a
configuration that includes ``signoff/alrivo.toml`` (and with it the locked limits) and adds six
``[[corner]]`` entries. Included files add up in signoff, so every cell, bench and row is the
sign-off's own. The configuration passes ``signoff validate``, which the target runs first. Each
bench is run alone at one corner with ``--out build/crossings/BENCH-CORNER``, and
``crossings/collect.py`` reads the printed figures and row verdicts back into the tables of
section 3. A bench that errors, or prints an ``error:`` line, is a failure in those tables.

``crossings/mismatch.py`` reads ``spec/values.csv`` of the mismatch run. It fails if the file is
missing, if a sample is missing at either VIN, or if a line does not parse.

Both targets print their tables in the form used below, and ``make crossings`` also writes them to
``build/crossings/tables.rst``. The tables must be replaced from a new run whenever the netlists
change.

2. Corners and benches
======================

The crossing corners are listed below. The first two slow and the last three fast corners are the
required crossings. ss_cold_3v3_bcs was added because it completes the square of VIN and passives
at ss, and its start-up overshoot (15.0 % in sleep) is the largest found. hbt follows the other
passives and has no effect, because the design contains no bipolar device.

===============  ===  =======  ========  =====  ===
Corner           MOS  VIN (V)  Temp (C)  rhigh  MIM
===============  ===  =======  ========  =====  ===
ss_cold_3v3_wcs  ss   3.3      -20       wcs    wcs
ss_cold_1v6_bcs  ss   1.6      -20       bcs    bcs
ss_cold_3v3_bcs  ss   3.3      -20       bcs    bcs
ff_hot_1v6_bcs   ff   1.6      85        bcs    bcs
ff_hot_1v6_wcs   ff   1.6      85        wcs    wcs
ff_hot_3v3_wcs   ff   3.3      85        wcs    wcs
===============  ===  =======  ========  =====  ===

The option ``--corner`` replaces the corners of every row, so rows that the locked file holds at
one corner alone (tail_headroom at slow, mirror_headroom at fast) are judged at each crossing as
well. A row with its own conditions still sweeps them at the crossing's process and passives. The
dc output rows (vout_low, vout_high) run at 1.6 and 3.3 V and at -20, 27 and 85 C, and the
start-up rows with the suffix _vin run at 1.6, 2.5 and 3.3 V. Their worst value can therefore come
from another VIN or temperature than the corner's own, and section 3 names it.

The benches and the blocks that each one covers are listed below.

========  =====================================================  ===============================================
Bench     Blocks covered                                         Figures
========  =====================================================  ===============================================
bias      alrivo_bias (beta multiplier and its start-up)         time to 90 % of the core current, core current
dc        alrivo_pass, alrivo_fb and the regulation of the loop  output over each mode's load, tail VDS, M4B VSD
stb       alrivo_ea, alrivo_assist, alrivo_cout, loop stability  phase and gain margins at six operating points
startup   the whole regulator from a 10 us VIN ramp              settling time and overshoot, both modes
loadstep  the whole regulator, active mode                       undershoot for a 0.1 to 5 mA step in 1 us
========  =====================================================  ===============================================

Every bench also prints the core current and the output at its end, held by the rows with the
suffixes _bias and _output.

3. Crossing results
===================

Every one of the 30 bench runs finished, and no run printed an error, so the bias started and the
loop regulated at every crossing. The table below gives, for each bench and corner, the rows met
out of the rows judged.

========  ===============  ===============  ===============  ==============  ==============  ==============
Bench     ss_cold_3v3_wcs  ss_cold_1v6_bcs  ss_cold_3v3_bcs  ff_hot_1v6_bcs  ff_hot_1v6_wcs  ff_hot_3v3_wcs
========  ===============  ===============  ===============  ==============  ==============  ==============
bias      pass 3/3         pass 3/3         pass 3/3         pass 3/3        pass 3/3        pass 3/3
dc        pass 7/7         fail 6/7         fail 6/7         pass 7/7        pass 7/7        pass 7/7
stb       pass 9/9         pass 9/9         pass 9/9         pass 9/9        pass 9/9        pass 9/9
startup   fail 5/9         fail 6/9         fail 5/9         fail 7/9        pass 9/9        pass 9/9
loadstep  pass 3/3         pass 3/3         pass 3/3         pass 3/3        pass 3/3        pass 3/3
========  ===============  ===============  ===============  ==============  ==============  ==============

The worst value of each row at each corner is given below. A value marked x misses its row.

============================  =================  ===============  ===============  ===============  ==============  ==============  ==============
Row                           Limit              ss_cold_3v3_wcs  ss_cold_1v6_bcs  ss_cold_3v3_bcs  ff_hot_1v6_bcs  ff_hot_1v6_wcs  ff_hot_3v3_wcs
============================  =================  ===============  ===============  ===============  ==============  ==============  ==============
bias_startup                  <= 20 us           4.3              8.0              4.3              6.9             6.7             3.7
bias_bias                     0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
bias_output                   1.17 to 1.23 V     1.2013           1.2016           1.2015           1.2027          1.2022          1.2023
regulation_typical_low        >= 1.17 V          1.1991           1.1987           1.1992           1.1991          1.1989          1.1992
regulation_typical_high       <= 1.23 V          1.2011           1.2015           1.2014           1.2025          1.2020          1.2020
vout_low                      >= 1.17 V          1.1985           1.1986           1.1986           1.1991          1.1989          1.1989
vout_high                     <= 1.23 V          1.2020           1.2025           1.2025           1.2026          1.2020          1.2020
dc_bias                       0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
tail_headroom                 >= 100 mV          124.0            84.6 x           80.6 x           122.0           186.1           183.2
mirror_headroom               >= 230 mV          538.6            544.6            538.1            237.6           238.3           231.6
pm_sleep_light                >= 45 deg          102.9            96.9             95.9             86.9            97.3            96.5
pm_sleep_full                 >= 45 deg          107.4            104.1            103.6            102.9           107.1           106.7
pm_active_light               >= 45 deg          86.4             80.4             80.2             72.9            78.9            78.9
pm_active_full                >= 45 deg          99.8             96.8             96.7             95.9            99.2            99.4
stb_bias                      0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
stb_output                    1.17 to 1.23 V     1.2013           1.2016           1.2015           1.2027          1.2022          1.2023
pm_sleep_noload               >= 35 deg          51.7             51.5             50.2             39.8            40.9            40.3
pm_active_noload              >= 40 deg          72.1             69.1             70.3             64.8            66.2            67.4
gain_margin                   >= 10 dB           10.8             11.7             11.7             11.9            10.9            10.8
startup_active_time           <= 50 us           10.8             7.9              10.6             8.1             8.1             10.8
startup_sleep_time            <= 50 us           13.1             11.1             11.8             11.0            12.0            12.7
startup_active_overshoot      <= 5 %             11.4 x           3.0              13.7 x           4.9             4.3             0.0
startup_sleep_overshoot       <= 5 %             10.6 x           5.3 x            15.0 x           5.7 x           3.4             0.0
startup_bias                  0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
startup_output                1.17 to 1.23 V     1.2013           1.2016           1.2015           1.2027          1.2022          1.2023
startup_sleep_overshoot_vin   <= 5 %             10.6 x           15.0 x           15.0 x           5.7 x           3.4             3.4
startup_active_overshoot_vin  <= 5 %             11.4 x           13.7 x           13.7 x           4.9             4.3             4.3
startup_time_vin              <= 50 us           13.1             11.8             11.8             11.5            12.7            12.7
undershoot                    <= 150 mV          67.8             49.6             45.5             45.8            62.2            57.7
loadstep_bias                 0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
loadstep_output               1.17 to 1.23 V     1.2007           1.2010           1.2010           1.2019          1.2013          1.2013
============================  =================  ===============  ===============  ===============  ==============  ==============  ==============

Every missed row is listed below with the point of its worst value.

=======  ===============  ============================  ===================================================================================================
Bench    Corner           Item                          Result
=======  ===============  ============================  ===================================================================================================
dc       ss_cold_1v6_bcs  tail_headroom                 missed: 84.5789 mV (at least 100) at ss_cold_1v6_bcs
dc       ss_cold_3v3_bcs  tail_headroom                 missed: 80.5505 mV (at least 100) at ss_cold_3v3_bcs
startup  ss_cold_3v3_wcs  startup_active_overshoot      missed: 11.3994 % (at most 5) at ss_cold_3v3_wcs
startup  ss_cold_3v3_wcs  startup_sleep_overshoot       missed: 10.6128 % (at most 5) at ss_cold_3v3_wcs
startup  ss_cold_3v3_wcs  startup_sleep_overshoot_vin   missed: 10.6128 % (at most 5) at ss_cold_3v3_wcs vdd=3.3; 3 values from 4.55 to 10.613, 2 outside
startup  ss_cold_3v3_wcs  startup_active_overshoot_vin  missed: 11.3994 % (at most 5) at ss_cold_3v3_wcs vdd=3.3; 3 values from 1.8168 to 11.399, 2 outside
startup  ss_cold_1v6_bcs  startup_sleep_overshoot       missed: 5.30258 % (at most 5) at ss_cold_1v6_bcs
startup  ss_cold_1v6_bcs  startup_sleep_overshoot_vin   missed: 14.9984 % (at most 5) at ss_cold_1v6_bcs vdd=3.3; 3 values from 5.3026 to 14.998, 3 outside
startup  ss_cold_1v6_bcs  startup_active_overshoot_vin  missed: 13.7305 % (at most 5) at ss_cold_1v6_bcs vdd=3.3; 3 values from 2.9897 to 13.73, 2 outside
startup  ss_cold_3v3_bcs  startup_active_overshoot      missed: 13.7305 % (at most 5) at ss_cold_3v3_bcs
startup  ss_cold_3v3_bcs  startup_sleep_overshoot       missed: 14.9984 % (at most 5) at ss_cold_3v3_bcs
startup  ss_cold_3v3_bcs  startup_sleep_overshoot_vin   missed: 14.9984 % (at most 5) at ss_cold_3v3_bcs vdd=3.3; 3 values from 5.3026 to 14.998, 3 outside
startup  ss_cold_3v3_bcs  startup_active_overshoot_vin  missed: 13.7305 % (at most 5) at ss_cold_3v3_bcs vdd=3.3; 3 values from 2.9897 to 13.73, 2 outside
startup  ff_hot_1v6_bcs   startup_sleep_overshoot       missed: 5.73779 % (at most 5) at ff_hot_1v6_bcs
startup  ff_hot_1v6_bcs   startup_sleep_overshoot_vin   missed: 5.73779 % (at most 5) at ff_hot_1v6_bcs vdd=1.6; 3 values from 0 to 5.7378, 1 outside
=======  ===============  ============================  ===================================================================================================

Two kinds of miss were found.

The tail headroom misses at ss and -20 C with rhigh at bcs, 84.6 mV at 1.6 V and 80.6 mV at 3.3 V
against 100 mV. The core current there is 0.165 to 0.176 uA, against 0.103 uA with rhigh at wcs.
The pair then carries more current at the same VREF, and its source, the tail node, sits lower.
The locked slow corner pairs ss with wcs, so CI does not see this case.

The start-up overshoot misses at four of the six crossings. At ss, -20 C and 3.3 V it reaches
10.6 % (sleep) and 11.4 % (active) with wcs passives, and 15.0 % and 13.7 % with bcs. At the
corner's own VIN of 1.6 V it misses in sleep as well, with 5.3 % at ss, -20 C, bcs and 5.7 % at
ff, 85 C, bcs. These are the binding rows startup_sleep_overshoot and startup_active_overshoot, not
only the VIN rows that are already pending. The settling time holds everywhere (13.1 us at worst).

Three rows hold with little margin. mirror_headroom is 231.6 mV at ff_hot_3v3_wcs against 230 mV,
the gain margin is 10.8 dB at ss_cold_3v3_wcs and ff_hot_3v3_wcs against 10 dB, and the sleep
phase margin at no load is 39.8 deg at ff_hot_1v6_bcs against 35 deg. The load-step undershoot
stays at or below 67.8 mV and the bias starts within 8.0 us at every crossing.

None of these misses is mended in the netlists of this record, and none is covered by a locked
corner, so each one stays open until the design or the list of open items takes it up.

4. Mismatch at tt
=================

The mismatch rows of the dc bench (vout_low_mismatch and vout_high_mismatch) run at 1.6 and 3.3 V,
so 300 samples give 600 runs. Signoff draws the samples with fixed seeds 1 to 300. Every dc row
was met in this run, including the plain rows at tt. The yield and the extremes of VOUT are given
below.

=======================  ===============================================
Figure                   Value
=======================  ===============================================
Samples read             300 at each of tt vdd=1.6, tt vdd=3.3, 600 runs
Yield in 1.17 to 1.23 V  300 of 300 samples (100.0 %)
Lowest VOUT (vout_min)   1.1917 V at tt vdd=1.6, sample 270
Highest VOUT (vout_max)  1.2097 V at tt vdd=3.3, sample 34
=======================  ===============================================

The spread of the two output figures at each VIN is given below, in volts except for sigma.

==========  ========  ========  ==========  ===================  ==================
Condition   Figure    Mean (V)  Sigma (mV)  Lowest (V)           Highest (V)
==========  ========  ========  ==========  ===================  ==================
tt vdd=1.6  vout_min  1.1987    2.40        1.1917 (sample 270)  1.2068 (sample 34)
tt vdd=1.6  vout_max  1.2015    2.40        1.1945 (sample 270)  1.2096 (sample 34)
tt vdd=3.3  vout_min  1.1991    2.52        1.1918 (sample 187)  1.2074 (sample 34)
tt vdd=3.3  vout_max  1.2015    2.52        1.1941 (sample 270)  1.2097 (sample 34)
==========  ========  ========  ==========  ===================  ==================

The nearest limit is 11.3 sigma from the mean (vout_max at 3.3 V), so the window of 1.17 to
1.23 V is not at risk from mismatch at tt. The run does not cover mismatch at the other corners or
on any transient.

5. Not run
==========

The list below gives what these records leave out.

- The skewed process corners sf and fs, because the specification names typical, slow and fast
  corners of process.
- ss at 85 C and ff at -20 C as corners. The dc output rows reach them through their temperature
  sweep, and the other benches were not run there.
- The iq, psrr, noise, modes and linestep benches at the crossings.
- The extracted core, which is not drawn yet.
