==============================
Alrivo crossings and mismatch
==============================

Alrivo is the capacitor-less 1.2 V regulator of this project. CI signs it off at three locked
corners: tt (tt, 2.5 V, 27 C, typical passives), slow (ss, 1.6 V, -20 C, wcs) and fast (ff, 3.3 V,
85 C, bcs). This record holds two runs that stay outside CI. The first runs the shortest bench of
each block at the crossings of process, VIN, temperature and passives that the specification's
ranges allow and that the locked corners leave out. The second is a 300-sample mismatch run of the
dc bench at tt. Failures are recorded with the rest.

Every bench simulates the extracted netlist of the drawn error amplifier alrivo_ea. ``make gds``
builds its layout from ``layout/alrivo_ea.py``, and signoff extracts it with Magic before each run.
The other six cells (alrivo_bias, alrivo_ss, alrivo_assist, alrivo_pass, alrivo_fb and
alrivo_cout) are schematics with estimated wire loads. Signoff therefore labels the rows "on the
schematic", because the netlist is not extracted whole. The extracted netlist of alrivo_ea was the
same in all 31 bench runs of both targets, and it holds each input device at W/L = 12/4.5 as two
6 um fingers.

The netlists, layout and benches that were run are those of commit 2005a3d
(2005a3df1394c8ef963b2ebf2a745e340375be2e), with no uncommitted change to ``netlist/``,
``layout/`` or ``bench/``. Both targets were started at that commit. It widens the input pair of
alrivo_ea from W/L = 9/4.5 to 12/4.5 for the tail headroom at ss and -20 C with bcs passives
(Alrivo design failures, section 20).

1. Runs
=======

Both runs are make targets, and both build the GDS first. The table below gives the command behind
each run, the number of ngspice runs and the wall time, GDS build included, on the 8-core machine.
The crossings take one command for each bench and corner, 30 in all. Three of them were repeated
alone after the first pass (section 3), and they have a row of their own.

===================  =================================================================================  ============  ===========
Run                  Command                                                                            ngspice runs  Wall time
===================  =================================================================================  ============  ===========
``make crossings``   ``signoff sim crossings/alrivo_crossings.toml BENCH --corner CORNER --samples 0``  81            24 min 1 s
Repeated stb runs    ``signoff sim crossings/alrivo_crossings.toml stb --corner CORNER --samples 0``    3             6 min 9 s
``make mismatch``    ``signoff sim signoff/alrivo.toml dc --corner tt --samples 300``                   607           6 min 46 s
===================  =================================================================================  ============  ===========

The crossings shared the machine with a sign-off run and other jobs, and their wall times would be
shorter on an idle machine. They run one bench at a time, and the bias, stb and loadstep
benches are a single ngspice run at each corner, so most of their wall time is spent on one core.
The six stb runs took 13 min 12 s and the six loadstep runs 7 min 31 s. The mismatch run spreads
its runs over all cores, and it was started as soon as the first pass of the crossings ended.

The crossing corners are not in the locked limits, and nothing new may go in ``signoff/``, since CI
runs every configuration there. They are placed in ``crossings/alrivo_crossings.toml``, a
configuration that includes ``signoff/alrivo.toml`` (and with it the locked limits) and adds six
``[[corner]]`` entries. Included files add up in signoff, so each cell, bench and row is the
sign-off's own. The configuration passes ``signoff validate``, which the target runs first. Each
bench is run alone at one corner with ``--out build/crossings/BENCH-CORNER``, and
``crossings/collect.py`` reads the printed figures and row verdicts back into the tables of
section 3. A bench that errors, or prints an ``error:`` line, is a failure in those tables.

``crossings/mismatch.py`` reads ``spec/values.csv`` of the mismatch run. It fails if the file is
missing, if a sample is missing at either VIN, or if a line does not parse.

Both targets print their tables in the form used below, and ``make crossings`` also writes them to
``build/crossings/tables.rst``. The tables must be replaced from a new run whenever the netlists
or the layout change.

2. Corners and benches
======================

The crossing corners are listed below. The first two slow and the last three fast corners are the
required crossings. ss_cold_3v3_bcs completes the square of VIN and passives at ss. It was added in
the first cut for its start-up overshoot, and since its core current is the highest of the slow
crossings, it gives the lowest tail headroom. hbt follows the other passives and has no effect,
because the design contains no bipolar device.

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

The benches and the blocks that each one covers are listed below. alrivo_ea is in the loop of
each bench.

========  ========================================================  ========================================================
Bench     Blocks covered                                            Figures
========  ========================================================  ========================================================
bias      alrivo_bias (beta multiplier and its start-up)            time to 90 % of the core current, core current
dc        alrivo_pass, alrivo_fb and the regulation of the loop     output over each mode's load, tail VDS, M4B VSD
stb       alrivo_ea, alrivo_assist, alrivo_cout, loop stability     margins, loop peak and abs(1 + T) at 14 operating points
startup   the whole regulator and alrivo_ss, from a 10 us VIN ramp  settling time and overshoot, both modes
loadstep  the whole regulator, both modes                           undershoot and release for load steps with 1 us edges
========  ========================================================  ========================================================

Every bench also prints the core current and the output at its end, held by the rows with the
suffixes _bias and _output.

3. Crossing results
===================

In the final tables every one of the 30 bench runs finished, no run printed an error and every row
was met, so the bias started and the loop regulated at each crossing. The table below gives, for
each bench and corner, the rows met out of the rows judged.

========  ===============  ===============  ===============  ==============  ==============  ==============
Bench     ss_cold_3v3_wcs  ss_cold_1v6_bcs  ss_cold_3v3_bcs  ff_hot_1v6_bcs  ff_hot_1v6_wcs  ff_hot_3v3_wcs
========  ===============  ===============  ===============  ==============  ==============  ==============
bias      pass 3/3         pass 3/3         pass 3/3         pass 3/3        pass 3/3        pass 3/3
dc        pass 7/7         pass 7/7         pass 7/7         pass 7/7        pass 7/7        pass 7/7
stb       pass 16/16       pass 16/16       pass 16/16       pass 16/16      pass 16/16      pass 16/16
startup   pass 9/9         pass 9/9         pass 9/9         pass 9/9        pass 9/9        pass 9/9
loadstep  pass 7/7         pass 7/7         pass 7/7         pass 7/7        pass 7/7        pass 7/7
========  ===============  ===============  ===============  ==============  ==============  ==============

The worst value of each row at each corner is given below. A value marked x would miss its row,
and none is marked. The script prints loop_distance with one decimal. Its values lie between 0.78
(sleep, ss_cold_3v3_wcs) and 0.86 (active, ss_cold_1v6_bcs and ss_cold_3v3_bcs).

============================  =================  ===============  ===============  ===============  ==============  ==============  ==============
Row                           Limit              ss_cold_3v3_wcs  ss_cold_1v6_bcs  ss_cold_3v3_bcs  ff_hot_1v6_bcs  ff_hot_1v6_wcs  ff_hot_3v3_wcs
============================  =================  ===============  ===============  ===============  ==============  ==============  ==============
bias_startup                  <= 20 us           4.4              8.0              4.4              6.9             6.7             3.8
bias_bias                     0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
bias_output                   1.17 to 1.23 V     1.2027           1.2038           1.2038           1.2062          1.2050          1.2061
regulation_typical_low        >= 1.17 V          1.1980           1.1975           1.1983           1.1985          1.1979          1.1983
regulation_typical_high       <= 1.23 V          1.2029           1.2035           1.2035           1.2057          1.2045          1.2054
vout_low                      >= 1.17 V          1.1971           1.1975           1.1975           1.1983          1.1979          1.1979
vout_high                     <= 1.23 V          1.2051           1.2061           1.2061           1.2066          1.2054          1.2054
dc_bias                       0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
tail_headroom                 >= 100 mV          149.2            112.6            109.2            164.4           222.7           220.5
mirror_headroom               >= 230 mV          545.4            553.0            546.3            251.2           251.1           244.6
pm_sleep_light                >= 45 deg          95.5             92.6             92.0             87.0            92.7            92.2
pm_sleep_full                 >= 45 deg          97.9             96.8             96.3             95.8            97.6            97.2
pm_active_light               >= 45 deg          79.6             74.0             73.6             67.4            73.7            73.9
pm_active_full                >= 45 deg          91.0             89.0             88.7             88.3            90.8            90.9
stb_bias                      0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
stb_output                    1.17 to 1.23 V     1.2034           1.2038           1.2038           1.2062          1.2051          1.2062
pm_sleep_noload               >= 35 deg          60.8             57.9             57.3             46.5            49.6            49.8
pm_active_noload              >= 40 deg          67.7             64.2             64.7             60.2            63.2            64.3
pm_lowest_sleep               >= 45 deg          95.5             92.6             92.0             87.0            92.7            92.2
gm_lowest_sleep               >= 10 dB           16.8             17.0             17.4             17.9            17.2            17.5
loop_peak_sleep               <= -6 dB           -8.3             -8.3             -8.3             -8.3            -8.1            -8.1
loop_distance_sleep           >= 0.5             0.8              0.8              0.8              0.8             0.8             0.8
pm_lowest_active              >= 45 deg          79.6             74.0             73.6             67.4            73.7            73.9
gm_lowest_active              >= 10 dB           17.2             18.9             18.4             19.8            18.1            17.3
loop_peak_active              <= -6 dB           -9.7             -9.7             -9.8             -9.8            -9.5            -9.6
loop_distance_active          >= 0.5             0.8              0.9              0.9              0.8             0.8             0.8
startup_active_time           <= 50 us           33.5             23.0             19.3             18.6            29.8            27.0
startup_sleep_time            <= 50 us           34.2             23.3             19.9             19.3            30.5            27.9
startup_active_overshoot      <= 5 %             0.0              0.0              0.0              0.0             0.0             0.0
startup_sleep_overshoot       <= 5 %             0.0              0.0              0.0              0.0             0.0             0.1
startup_bias                  0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
startup_output                1.17 to 1.23 V     1.2034           1.2038           1.2038           1.2062          1.2051          1.2062
startup_sleep_overshoot_vin   <= 5 %             0.0              0.0              0.0              0.0             0.1             0.1
startup_active_overshoot_vin  <= 5 %             0.0              0.0              0.0              0.0             0.0             0.0
startup_time_vin              <= 50 us           37.6             23.3             23.3             19.3            30.5            30.5
undershoot                    <= 150 mV          47.4             42.7             41.0             45.9            52.1            49.1
loadstep_bias                 0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
loadstep_output               1.17 to 1.23 V     1.2034           1.2038           1.2038           1.2062          1.2051          1.2062
step_from_noload              <= 150 mV          117.0            87.0             78.4             84.4            115.4           105.0
step_from_light               <= 150 mV          91.2             73.3             66.4             74.7            95.4            89.3
step_sleep                    <= 150 mV          119.7            77.0             69.3             75.6            122.6           113.6
release_overshoot             <= 150 mV          80.1             75.1             71.3             76.5            87.5            83.2
============================  =================  ===============  ===============  ===============  ==============  ==============  ==============

In the first pass of ``make crossings`` the stb runs at ff_hot_1v6_bcs, ff_hot_1v6_wcs and
ff_hot_3v3_wcs failed with "layout of alrivo_ea: there is no file build/gds/alrivo_ea.gds". Another
job on the same working copy ran ``make gds``, which deletes the GDS before it writes it again, just
as these three runs started, so they stopped before any ngspice run. The three runs were then
repeated alone with the command of the target and the same ``--out`` folders, and the tables were
collected again with ``crossings/collect.py``. Nothing in ``netlist/``, ``layout/`` or ``bench/``
changed in between, and the repeated runs extracted the same netlist as the other 28. Every table
of this section comes from that second collection, and it lists no failure.

The tail headroom now holds at ss and -20 C with bcs passives, with 112.6 mV at 1.6 V and
109.2 mV at 3.3 V against 100 mV. The core current there is 0.165 and 0.176 uA, against 0.103 uA
at ss_cold_3v3_wcs, where the row gives 149.2 mV. Its margin of 9.2 mV at ss_cold_3v3_bcs is the
smallest of any row. The runs were made without mismatch, which spreads the tail VDS at tt by
4.2 mV sigma (section 4). The margin is about two sigma of that spread.

The output stays between 1.1971 V (ss_cold_3v3_wcs at 85 C and 1.6 V) and 1.2066 V
(ff_hot_1v6_bcs at 85 C and 3.3 V). The start-up overshoot is 0.1 % at worst, and the slowest
start-up takes 37.6 us (sleep, ss_cold_3v3_wcs at 1.6 V) against 50 us.

The rows that hold with the least margin are given below.

===================  =========  =========  ===============  ============
Row                  Limit      Worst      Corner           Margin
===================  =========  =========  ===============  ============
tail_headroom        >= 100 mV  109.2 mV   ss_cold_3v3_bcs  9.2 mV
mirror_headroom      >= 230 mV  244.6 mV   ff_hot_3v3_wcs   14.6 mV
loop_peak_sleep      <= -6 dB   -8.1 dB    ff_hot_1v6_wcs   2.1 dB
pm_sleep_noload      >= 35 deg  46.5 deg   ff_hot_1v6_bcs   11.5 deg
startup_time_vin     <= 50 us   37.6 us    ss_cold_3v3_wcs  12.4 us
step_sleep           <= 150 mV  122.6 mV   ff_hot_1v6_wcs   27.4 mV
step_from_noload     <= 150 mV  117.0 mV   ss_cold_3v3_wcs  33.0 mV
===================  =========  =========  ===============  ============

4. Mismatch at tt
=================

The mismatch rows of the dc bench (vout_low_mismatch and vout_high_mismatch) run at 1.6 and 3.3 V,
so 300 samples give 600 runs, and the plain rows add seven. Signoff draws the samples with fixed
seeds, numbered 1 to 300. Every dc row was met in this run, including the plain rows at tt. The
yield and the extremes of VOUT are given below.

=======================  ===============================================
Figure                   Value
=======================  ===============================================
Samples read             300 at each of tt vdd=1.6, tt vdd=3.3, 600 runs
Yield in 1.17 to 1.23 V  300 of 300 samples (100.0 %)
Lowest VOUT (vout_min)   1.1868 V at tt vdd=3.3, sample 243
Highest VOUT (vout_max)  1.2128 V at tt vdd=3.3, sample 32
=======================  ===============================================

The spread of the two output figures at each VIN is given below, in volts except for sigma.

==========  ========  ========  ==========  ===================  ==================
Condition   Figure    Mean (V)  Sigma (mV)  Lowest (V)           Highest (V)
==========  ========  ========  ==========  ===================  ==================
tt vdd=1.6  vout_min  1.1974    3.01        1.1871 (sample 243)  1.2066 (sample 32)
tt vdd=1.6  vout_max  1.2034    3.00        1.1938 (sample 243)  1.2125 (sample 32)
tt vdd=3.3  vout_min  1.1979    3.22        1.1868 (sample 243)  1.2072 (sample 32)
tt vdd=3.3  vout_max  1.2037    3.22        1.1933 (sample 243)  1.2128 (sample 32)
==========  ========  ========  ==========  ===================  ==================

The nearest limit is 8.2 sigma from the mean (vout_max at 3.3 V). The extremes keep 16.8 mV
(1.1868 V) and 17.2 mV (1.2128 V) from the window of 1.17 to 1.23 V. The tail VDS of the same
samples spans 155.0 to 181.7 mV at 1.6 V and 152.7 to 179.4 mV at 3.3 V (sigma 4.2 mV), against
167.8 and 165.6 mV without mismatch. The run does not cover mismatch at the other corners, at the
crossings or on any transient.

5. Earlier runs
===============

The previous version of this record ran the crossings at commit b24db3e, with the input pair at
W/L = 9/4.5, and the mismatch run at 5d94a5b, which changed only documents, the ``sim`` target of
the Makefile and ``signoff/pending``. Every bench run finished, but tail_headroom missed at both
ss crossings with bcs passives, with 88.18 mV at ss_cold_1v6_bcs and 84.44 mV at ss_cold_3v3_bcs
against 100 mV. Since the locked slow corner pairs ss with wcs passives, CI did not see the miss.
The miss led to the wider pair of commit 2005a3d (Alrivo design failures, section 20), which
raises the tail headroom by 22 to 37 mV across the crossings. The same change lowers the active
phase margins by up to 2.4 deg and the load-step excursions by 0.6 to 3.8 mV, and it moves the
output, the core current and the start-up figures by less than 1 mV, 1 nA and 0.2 us.

The first version of this record was made at commit 5da5ae6 on the schematic netlists alone,
before the core was drawn, the input pair degenerated and the reference soft-started. The main
figures of the three versions are set against each other below.

==================================================  ========================  ==================  ====================
Figure                                              First cut (5da5ae6)       b24db3e             2005a3d
==================================================  ========================  ==================  ====================
Crossing bench runs that failed or missed a row     6 of 30                   2 of 30             0 of 30
Tail headroom, ss_cold_1v6_bcs and ss_cold_3v3_bcs  84.6 and 80.6 mV          88.2 and 84.4 mV    112.6 and 109.2 mV
Start-up overshoot, worst crossing                  15.0 % (ss_cold_3v3_bcs)  0.1 %               0.1 %
Start-up time, worst crossing                       13.1 us                   37.7 us             37.6 us
Mismatch yield                                      300 of 300                300 of 300          300 of 300
VOUT over 300 samples                               1.1917 to 1.2097 V        1.1880 to 1.2135 V  1.1868 to 1.2128 V
Sigma of VOUT                                       2.40 to 2.52 mV           3.24 to 3.54 mV     3.00 to 3.22 mV
Sigma of tail VDS at tt                             not recorded              4.6 mV              4.2 mV
Wall time, crossings                                7 min 2 s                 29 min 46 s         24 min 1 s + 6 min 9 s
Wall time, mismatch                                 5 min 56 s                7 min 32 s          6 min 46 s
==================================================  ========================  ==================  ====================

In the first cut the start-up overshoot missed 5 % at four of the six crossings, in sleep and in
active. Those rows now hold. The stb and loadstep benches have since
gained rows (16 and 7 in place of 9 and 3). The 2005a3d count of failed runs is that of the final
tables, after the three stb runs of section 3 were repeated.

6. Not run
==========

The list below gives what these records leave out.

- The skewed process corners sf and fs, because the specification names typical, slow and fast
  corners of process.
- ss at 85 C and ff at -20 C as corners. The dc output rows reach them through their temperature
  sweep, and the other benches were not run there.
- The iq, psrr, noise, modes, linestep and brownout benches at the crossings.
- Mismatch at any corner other than tt and on any transient.
- The layout of the cells other than alrivo_ea, which are not drawn, so their wire loads are
  estimates.
