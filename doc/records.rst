==============
Alrivo records
==============

Alrivo is the capacitor-less 1.2 V regulator of this project. CI signs it off at three locked
corners: tt (tt, 2.5 V, 27 C, typical passives), slow (ss, 1.6 V, -20 C, wcs) and fast (ff, 3.3 V,
85 C, bcs). This record holds runs that stay outside CI. The first runs the shortest bench of each block at
the crossings of process, VIN, temperature and passives that the specification's ranges allow and
that the locked corners leave out. The second is a 300-sample mismatch run of the dc bench at tt.
Sections 6 to 8 hold three runs of the Python model, fitted again from the cells of a sign-off run
and set against that run's transistor figures. Failures are recorded with the rest.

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

6. Model output window and yield
================================

This record runs the Python model of the model bench over the grid of the output rows and
predicts the untrimmed yield. Its figures come from the model fitted to the extracted netlist of
alrivo_ea with the schematics of the other cells. ``make model-grid`` made them from the run folder
build/signoff/alrivo/spec of the sign-off run at commit 1aac5d6
(1aac5d6e59558d052366dafba81a2a543cd84ebc), which supplies the transistor figures and the cells
and headers that the model was fitted to. The model code is that of the same commit. Nothing in
``netlist/``, ``layout/`` or ``bench/`` changed after commit a29a002, and every transistor figure
in sections 6 to 8 equals that of the sign-off run at a29a002. The target made 342 ngspice runs,
at most three at a time, in 6 min 15 s.

The .temp and .param vdd lines of each corner's header were replaced for VIN 1.6, 2.5 and 3.3 V
and -20, 27 and 85 C. At each of the 27 points the divider, the pass device and the amplifier's
transfer in each mode were fitted, and VOUT was solved at 20 loads log-spaced over each mode's
range. The closed-loop sweep of the model bench was not run. The spread comes from 30 fixed seeds
(1 to 30) per mode at each corner's own VIN and temperature, at the lightest load, with the offset
deck of the model bench.

The model's lowest and highest VOUT at each point are given below in volts. Every one of the 27
points fitted.

======  =======  ========  =========  ==========  ==========  ===========
Corner  VIN (V)  Temp (C)  Sleep low  Sleep high  Active low  Active high
======  =======  ========  =========  ==========  ==========  ===========
tt      1.6      -20       1.1999     1.2005      1.1977      1.2030
tt      1.6      27        1.1999     1.2006      1.1977      1.2037
tt      1.6      85        1.1999     1.2009      1.1977      1.2050
tt      2.5      -20       1.2000     1.2005      1.1984      1.2026
tt      2.5      27        1.1999     1.2006      1.1984      1.2033
tt      2.5      85        1.1999     1.2009      1.1984      1.2045
tt      3.3      -20       1.2000     1.2006      1.1984      1.2032
tt      3.3      27        1.2000     1.2007      1.1983      1.2040
tt      3.3      85        1.2000     1.2011      1.1983      1.2057
slow    1.6      -20       1.1998     1.2004      1.1972      1.2029
slow    1.6      27        1.1998     1.2005      1.1972      1.2035
slow    1.6      85        1.1997     1.2008      1.1971      1.2046
slow    2.5      -20       1.1999     1.2004      1.1980      1.2025
slow    2.5      27        1.1998     1.2005      1.1979      1.2031
slow    2.5      85        1.1998     1.2008      1.1979      1.2042
slow    3.3      -20       1.1999     1.2005      1.1980      1.2029
slow    3.3      27        1.1998     1.2006      1.1979      1.2037
slow    3.3      85        1.1998     1.2009      1.1978      1.2051
fast    1.6      -20       1.2000     1.2006      1.1983      1.2033
fast    1.6      27        1.2000     1.2007      1.1983      1.2041
fast    1.6      85        1.2001     1.2011      1.1984      1.2057
fast    2.5      -20       1.2001     1.2006      1.1988      1.2029
fast    2.5      27        1.2001     1.2007      1.1988      1.2036
fast    2.5      85        1.2001     1.2010      1.1989      1.2052
fast    3.3      -20       1.2001     1.2007      1.1988      1.2035
fast    3.3      27        1.2001     1.2009      1.1988      1.2045
fast    3.3      85        1.2001     1.2013      1.1989      1.2066
======  =======  ========  =========  ==========  ==========  ===========

The spread of VOUT over the 30 seeds is given below. A shift is a seed's VOUT less the model's
VOUT without mismatch at the same load.

======  ======  =======  ========  =====  ==========  =================  ==================
Corner  Mode    VIN (V)  Temp (C)  Seeds  Sigma (mV)  Lowest shift (mV)  Highest shift (mV)
======  ======  =======  ========  =====  ==========  =================  ==================
tt      sleep   2.5      27        30     3.59        -6.46              +7.23
tt      active  2.5      27        30     3.48        -4.61              +6.77
slow    sleep   1.6      -20       30     3.45        -6.14              +7.19
slow    active  1.6      -20       30     3.52        -4.50              +7.17
fast    sleep   3.3      85        30     3.70        -6.68              +7.28
fast    active  3.3      85        30     3.48        -4.75              +6.49
======  ======  =======  ========  =====  ==========  =================  ==================

The yield takes a part's offset as one draw shared by every condition, so it is
Phi((1.23 - highest) / sigma) - Phi((1.17 - lowest) / sigma), with sigma the larger of the two
modes. The overall row takes the largest sigma of the three corners. The table below gives the
yield of each corner over its nine points and the overall yield over all 27.

=======  ========  ==========  ==========================  ===========  =========================  ==========  ==================  ===================  =========  ==========
Corner   Points    Lowest (V)  At                          Highest (V)  At                         Sigma (mV)  Low margin (sigma)  High margin (sigma)  Yield (%)  Loss (ppm)
=======  ========  ==========  ==========================  ===========  =========================  ==========  ==================  ===================  =========  ==========
tt       9 of 9    1.1977      tt, 1.6 V, 27 C, active     1.2057       tt, 3.3 V, 85 C, active    3.59        7.7                 6.8                  100.0000   5.87e-06
slow     9 of 9    1.1971      slow, 1.6 V, 85 C, active   1.2051       slow, 3.3 V, 85 C, active  3.52        7.7                 7.1                  100.0000   7.63e-07
fast     9 of 9    1.1983      fast, 1.6 V, -20 C, active  1.2066       fast, 3.3 V, 85 C, active  3.70        7.7                 6.3                  100.0000   0.000129
overall  27 of 27  1.1971      slow, 1.6 V, 85 C, active   1.2066       fast, 3.3 V, 85 C, active  3.70        7.3                 6.3                  100.0000   0.000129
=======  ========  ==========  ==========================  ===========  =========================  ==========  ==================  ===================  =========  ==========

The predicted untrimmed yield rounds to 100.0000 % at every corner. The largest loss is
1.29e-4 ppm, at fast and overall, where the highest VOUT of 1.2066 V (3.3 V, 85 C, active) lies
6.3 sigma below 1.23 V with sigma 3.70 mV. The lowest VOUT of 1.1971 V (slow, 1.6 V, 85 C,
active) lies 7.3 sigma above 1.17 V.

The rows vout_low and vout_high of the dc bench are set beside the model's VOUT at the same corner,
VIN and temperature below.

=====================  ============  =========  =========  =============  =========  =========
Point                  vout_low (V)  Model (V)  Diff (mV)  vout_high (V)  Model (V)  Diff (mV)
=====================  ============  =========  =========  =============  =========  =========
tt temp=-20 vdd=1.6    1.1978        1.1977     -0.02      1.2030         1.2030     +0.00
tt temp=-20 vdd=3.3    1.1984        1.1984     -0.01      1.2032         1.2032     +0.00
tt temp=27 vdd=1.6     1.1978        1.1977     -0.02      1.2037         1.2037     -0.00
tt temp=27 vdd=3.3     1.1983        1.1983     -0.02      1.2040         1.2040     -0.00
tt temp=85 vdd=1.6     1.1978        1.1977     -0.02      1.2050         1.2050     +0.00
tt temp=85 vdd=3.3     1.1983        1.1983     -0.02      1.2057         1.2057     -0.00
slow temp=-20 vdd=1.6  1.1972        1.1972     -0.02      1.2029         1.2029     -0.00
slow temp=-20 vdd=3.3  1.1980        1.1980     -0.02      1.2029         1.2029     +0.00
slow temp=27 vdd=1.6   1.1972        1.1972     -0.02      1.2035         1.2035     -0.00
slow temp=27 vdd=3.3   1.1979        1.1979     -0.02      1.2037         1.2037     +0.00
slow temp=85 vdd=1.6   1.1971        1.1971     -0.02      1.2046         1.2046     +0.00
slow temp=85 vdd=3.3   1.1978        1.1978     -0.02      1.2051         1.2051     +0.00
fast temp=-20 vdd=1.6  1.1983        1.1983     -0.01      1.2033         1.2033     -0.00
fast temp=-20 vdd=3.3  1.1988        1.1988     -0.02      1.2035         1.2035     -0.00
fast temp=27 vdd=1.6   1.1984        1.1983     -0.02      1.2041         1.2041     -0.00
fast temp=27 vdd=3.3   1.1988        1.1988     -0.02      1.2045         1.2045     +0.01
fast temp=85 vdd=1.6   1.1985        1.1984     -0.03      1.2057         1.2057     -0.00
fast temp=85 vdd=3.3   1.1989        1.1989     -0.02      1.2066         1.2066     +0.00
=====================  ============  =========  =========  =============  =========  =========

At all 18 points the model's lowest VOUT lies 0.01 to 0.03 mV below the dc bench's vout_low, and
its highest VOUT lies within 0.01 mV of vout_high.

The mismatch rows are compared below. The transistor columns give the lowest vout_low_mismatch and
the highest vout_high_mismatch over the 30 samples of the sign-off run at tt. The model columns add
the lowest and highest shift of the model's own 30 seeds in each mode to its VOUT at the same point.

======================  =====================  =========  =========  ======================  =========  =========
Point                   vout_low_mismatch (V)  Model (V)  Diff (mV)  vout_high_mismatch (V)  Model (V)  Diff (mV)
======================  =====================  =========  =========  ======================  =========  =========
tt vdd=1.6, 30 samples  1.1937                 1.1931     -0.56      1.2075                  1.2105     +2.91
tt vdd=3.3, 30 samples  1.1930                 1.1935     +0.49      1.2081                  1.2108     +2.65
======================  =====================  =========  =========  ======================  =========  =========

The model's extremes lie 0.56 mV below and 0.49 mV above the lowest vout_low_mismatch at 1.6 and
3.3 V, and 2.91 and 2.65 mV above the highest vout_high_mismatch. The model's seeds run on its own
block deck, so they are not the same draws as the samples of the dc bench.

With the model code of commit 06cdfae four points failed in the amplifier fit (tt and slow at
1.6 V and 85 C and at 2.5 V and -20 C). All four fit with the amplifier fit of commit 1aac5d6,
whose window ends 30 mV above the amplifier's lowest GATE and whose line transfer is fitted with
the same polynomial as the main one, and the other 23 points give the same VOUT as before.

7. Model loop margins over load
===============================

This record sets the model's loop margins over each mode's load range against the stb bench. Its
figures come from the model fitted to the extracted netlist of alrivo_ea with the schematics of
the other cells. ``make model-loop`` made them from build/signoff/alrivo/spec, the sign-off run at
commit 1aac5d6 for the transistor figures, with the model code of the same commit. The target made
141 ngspice runs, at most three at a time, in 5 min 50 s.

At each corner's own VIN and temperature the static blocks and the output capacitor were fitted
once. The loop was then fitted at each load from the four AC runs of the amplifier_ac deck, as in
the model bench. The loads are 16 log-spaced over each mode's range, and the four inner loads of the
stb bench in each mode are added. Loads are printed to three digits, and the row of 110 uA in
sleep holds the log-spaced load of 109.9 uA. The model's gain margin is interpolated in log
magnitude between the two frequencies of the deck's grid (20 points per decade) on either side of
-180 deg. It changes by at most 0.7 dB from one load to the next in sleep and 1.2 dB in active.

The model's figures in sleep are given below, with PM in deg, GM in dB and UGF in kHz.

=======  =====  =====  ======  =========  =======  =======  ========  ===========  =======  =======  ========  ===========
Load     tt PM  tt GM  tt UGF  tt p2/UGF  slow PM  slow GM  slow UGF  slow p2/UGF  fast PM  fast GM  fast UGF  fast p2/UGF
=======  =====  =====  ======  =========  =======  =======  ========  ===========  =======  =======  ========  ===========
10 uA    93.3   20.4   93      8.54       96.6     18.4     60        11.73        87.0     22.5     155       5.51
12.2 uA  94.0   19.9   93      9.43       97.0     17.9     60        12.86        88.6     22.0     155       6.19
14.9 uA  94.7   19.2   93      10.39      97.3     17.3     60        14.08        89.9     21.4     155       6.93
18.2 uA  95.2   18.8   93      11.43      97.6     16.8     60        15.37        91.0     21.0     155       7.73
22.2 uA  95.7   18.2   93      12.54      97.8     16.4     60        16.72        92.0     20.4     155       8.59
27.1 uA  96.0   17.7   93      13.71      98.0     15.8     60        18.20        92.7     19.9     155       9.51
33.1 uA  96.4   17.3   93      14.95      98.2     15.6     60        19.79        93.4     19.4     155       10.49
40.5 uA  96.6   16.7   93      16.29      98.3     15.2     60        21.41        93.9     18.8     155       11.53
49.4 uA  96.8   16.5   93      17.71      98.4     15.0     60        23.12        94.4     18.5     155       12.61
60.3 uA  97.0   16.1   93      19.16      98.5     14.9     60        24.96        94.7     18.0     155       13.77
73.7 uA  97.1   15.9   93      20.71      98.6     14.6     60        26.82        95.0     17.6     155       15.00
90 uA    97.3   15.7   93      22.34      98.7     14.7     60        28.76        95.3     17.3     155       16.27
110 uA   97.4   15.5   93      23.98      98.7     14.6     60        30.83        95.5     17.0     155       17.58
134 uA   97.4   15.5   93      25.73      98.8     14.8     60        32.86        95.7     16.8     155       18.98
164 uA   97.5   15.3   92      27.54      98.8     14.8     60        35.07        95.8     16.5     155       20.40
200 uA   97.6   15.5   92      29.36      98.8     15.0     60        37.24        95.9     16.6     155       21.87
=======  =====  =====  ======  =========  =======  =======  ========  ===========  =======  =======  ========  ===========

The model's figures in active are given below in the same units.

=======  =====  =====  ======  =========  =======  =======  ========  ===========  =======  =======  ========  ===========
Load     tt PM  tt GM  tt UGF  tt p2/UGF  slow PM  slow GM  slow UGF  slow p2/UGF  fast PM  fast GM  fast UGF  fast p2/UGF
=======  =====  =====  ======  =========  =======  =======  ========  ===========  =======  =======  ========  ===========
10 uA    76.9   31.3   622     4.01       82.4     30.8     419       5.66         70.8     30.8     933       2.87
15.1 uA  79.7   30.6   630     4.77       84.9     29.8     423       6.84         73.1     30.4     950       3.27
22.9 uA  82.4   29.7   636     5.78       87.1     28.7     425       8.29         75.9     29.8     967       3.84
34.7 uA  85.0   28.8   640     7.04       88.9     27.6     426       9.98         78.8     29.1     982       4.62
52.4 uA  87.1   27.7   643     8.52       90.3     26.4     427       11.91        81.7     28.3     993       5.63
79.4 uA  88.8   26.6   645     10.20      91.4     25.2     427       14.00        84.2     27.3     1001      6.84
120 uA   90.1   25.4   645     12.06      92.2     24.1     427       16.28        86.2     26.3     1006      8.24
182 uA   91.0   24.3   645     14.08      92.7     23.0     427       18.74        87.8     25.3     1008      9.81
275 uA   91.7   23.3   645     16.24      93.2     22.0     427       21.40        89.1     24.3     1010      11.52
416 uA   92.3   22.4   645     18.56      93.5     21.1     427       24.26        90.0     23.4     1010      13.35
630 uA   92.7   21.5   645     21.06      93.7     20.4     426       27.35        90.7     22.4     1010      15.32
953 uA   93.0   20.6   645     23.77      93.9     19.8     426       30.72        91.3     21.7     1009      17.45
1.44 mA  93.2   19.9   644     26.71      94.0     19.3     425       34.41        91.7     20.9     1009      19.75
2.18 mA  93.4   19.4   644     29.92      94.1     18.9     424       38.44        92.0     20.3     1008      22.24
3.3 mA   93.5   19.0   643     33.43      94.2     19.0     422       42.86        92.3     19.6     1007      24.93
5 mA     93.6   18.7   643     37.22      94.2     19.7     419       47.69        92.4     19.2     1006      27.84
=======  =====  =====  ======  =========  =======  =======  ========  ===========  =======  =======  ========  ===========

The stb bench's figures at its six loads per mode are set beside the model's at the same loads
below. They are read from the bench's log and agree with the rows pm_* of values.csv.

======  ===========  ======  ========  ======  ======  ========  =======  =========
Corner  Case         stb PM  Model PM  Diff    stb GM  Model GM  stb UGF  Model UGF
======  ===========  ======  ========  ======  ======  ========  =======  =========
tt      sleep_10u    92.8    93.3      +0.4    20.1    20.4      93       93
tt      sleep_18u    94.8    95.2      +0.4    18.9    18.8      93       93
tt      sleep_33u    95.9    96.4      +0.4    18.0    17.3      93       93
tt      sleep_60u    96.6    97.0      +0.4    17.4    16.1      93       93
tt      sleep_110u   96.9    97.4      +0.4    17.2    15.5      93       93
tt      sleep_200u   97.1    97.6      +0.4    17.3    15.5      93       92
tt      active_10u   74.1    76.9      +2.8    28.9    31.3      595      622
tt      active_35u   81.8    85.0      +3.2    26.0    28.8      611      640
tt      active_120u  86.6    90.1      +3.4    22.6    25.4      616      645
tt      active_420u  88.7    92.3      +3.5    19.9    22.4      616      645
tt      active_1m4   89.6    93.2      +3.6    18.2    19.9      616      644
tt      active_5m    90.0    93.6      +3.6    17.7    18.7      615      643
slow    sleep_10u    96.1    96.6      +0.4    18.3    18.4      60       60
slow    sleep_18u    97.2    97.6      +0.4    17.2    16.8      60       60
slow    sleep_33u    97.8    98.2      +0.4    16.6    15.6      60       60
slow    sleep_60u    98.1    98.5      +0.4    16.3    14.9      60       60
slow    sleep_110u   98.3    failed    failed  16.5    failed    60       failed
slow    sleep_200u   98.4    98.8      +0.4    16.9    15.0      60       60
slow    active_10u   79.9    82.4      +2.6    28.3    30.8      402      419
slow    active_35u   86.1    88.9      +2.9    24.7    27.6      408      426
slow    active_120u  89.1    92.2      +3.0    21.2    24.1      409      427
slow    active_420u  90.4    93.5      +3.1    18.6    21.1      409      427
slow    active_1m4   90.9    94.0      +3.1    17.4    19.3      408      425
slow    active_5m    91.1    94.2      +3.1    18.6    19.7      403      419
fast    sleep_10u    86.6    87.0      +0.5    22.1    22.5      155      155
fast    sleep_18u    90.6    91.0      +0.5    20.8    21.0      156      155
fast    sleep_33u    92.9    93.4      +0.5    19.7    19.4      155      155
fast    sleep_60u    94.3    94.7      +0.4    18.9    18.0      155      155
fast    sleep_110u   95.0    95.5      +0.4    18.3    17.0      155      155
fast    sleep_200u   95.5    95.9      +0.4    18.1    16.6      155      155
fast    active_10u   67.9    70.8      +2.9    29.2    30.8      892      933
fast    active_35u   75.5    78.8      +3.3    27.1    29.1      934      982
fast    active_120u  82.5    86.2      +3.7    24.2    26.3      956      1006
fast    active_420u  86.1    90.0      +3.9    21.5    23.4      960      1010
fast    active_1m4   87.6    91.7      +4.0    19.7    20.9      960      1009
fast    active_5m    88.4    92.4      +4.1    18.8    19.2      959      1006
======  ===========  ======  ========  ======  ======  ========  =======  =========

At these loads the model's phase margin is 0.4 to 0.5 deg above the bench's in sleep and 2.6 to
4.1 deg above it in active. The model's UGF is within 1 kHz of the bench's in sleep and 16 to
50 kHz (4.0 to 5.2 %) above it in active. Its gain margin differs from the bench's by -1.9 to
+0.4 dB in sleep, where the difference falls as the load rises, and by +0.4 to +2.9 dB in active.

The lowest margins of each corner and mode are given below. The model's are taken over its 16
loads and the bench's over its six (rows pm_lowest_MODE and gm_lowest_MODE).

======  ======  =============  =============  ===============  ======
Corner  Mode    Model PM       stb PM         Model GM         stb GM
======  ======  =============  =============  ===============  ======
tt      sleep   93.3 at 10 uA  92.8 at 10 uA  15.3 at 164 uA   17.2
tt      active  76.9 at 10 uA  74.1 at 10 uA  18.7 at 5 mA     17.7
slow    sleep   96.6 at 10 uA  96.1 at 10 uA  14.6 at 110 uA   16.3
slow    active  82.4 at 10 uA  79.9 at 10 uA  18.9 at 2.18 mA  17.4
fast    sleep   87.0 at 10 uA  86.6 at 10 uA  16.5 at 164 uA   18.1
fast    active  70.8 at 10 uA  67.9 at 10 uA  19.2 at 5 mA     18.8
======  ======  =============  =============  ===============  ======

Both give the lowest phase margin at 10 uA in each mode. The lowest is 70.8 deg in the model and
67.9 deg in the stb bench, both at fast in active. The lowest gain margin is 14.6 dB in the model
and 16.3 dB in the stb bench, both at slow in sleep.

One of the 123 fits failed, so the target ended with a non-zero exit code. At slow in sleep at
110.0 uA (the stb case sleep_110u) the servo of the amplifier_ac deck settled with the output
current at -0.64 uA in place of 110.6 uA, and that case has no model figure. The log-spaced load
of 109.9 uA, 0.14 uA lighter, fitted at slow with 98.7 deg and 14.6 dB.

=================  =====================================================================================
Point              Failure
=================  =====================================================================================
slow sleep 110 uA  FitError: sleep_16: the servo left the output current at -6.42e-07 A, not 0.0001106 A
=================  =====================================================================================

With the model code of commit 06cdfae the gain margin was read at the first grid frequency past
-180 deg, so it stepped by up to 3.3 dB from one load to the next. The interpolation of commit
1aac5d6 lowers the lowest model gain margins by 0.1 to 1.4 dB and leaves the phase margins, UGF
and p2/UGF unchanged, and the same case failed with the same message at both commits.

8. Model supply rejection
=========================

This record sets the model's supply rejection against the psrr bench, in active mode at 5 mA.
Its figures come from the model fitted to the extracted netlist of alrivo_ea with the schematics of
the other cells. ``make model-psrr`` made them from build/signoff/alrivo/spec, the sign-off run at
commit 1aac5d6 for the transistor figures, with the model code of the same commit. The target made
18 ngspice runs, at most three at a time, in 23 s.

The model's rejection comes from the AC run of the amplifier_ac deck with VIN driven and FB and
VOUT held, closed through the fitted loop, on the deck's grid from 10 Hz to 100 MHz. The psrr
bench sweeps 10 Hz to 10 MHz, so its curve has no value at 100 MHz. The rejection at each decade is
given below in dB, with the psrr bench's curve at tt.

=========  ========  ==========  ==========  =============
Frequency  Model tt  Model slow  Model fast  psrr bench tt
=========  ========  ==========  ==========  =============
10 Hz      71.9      52.2        69.1        71.9
100 Hz     70.5      52.2        68.8        70.6
1 kHz      56.1      49.3        59.6        56.1
10 kHz     36.2      32.4        40.1        36.3
100 kHz    16.4      12.7        20.2        16.3
1 MHz      1.8       1.2         3.1         1.4
10 MHz     -0.8      -1.5        -0.5        -1.1
100 MHz    22.0      22.2        20.1        not run
=========  ========  ==========  ==========  =============

The psrr bench's figure at 100 kHz (row psrr) is set beside the model's below, in dB.

======  ==========  =====  =====
Corner  psrr bench  Model  Diff
======  ==========  =====  =====
tt      16.33       16.36  +0.03
slow    12.66       12.74  +0.08
fast    20.22       20.23  +0.01
======  ==========  =====  =====

At 100 kHz the model gives 0.01 to 0.08 dB more rejection than the psrr bench at the three
corners. At tt it lies within 0.1 dB of the bench's curve from 10 Hz to 100 kHz, and 0.4 and
0.3 dB above it at 1 and 10 MHz. Every fit of this record ran, and every figure is the same as
with the model code of commit 06cdfae.

9. Load edges faster than 1 us
=============================

``make edges`` runs design/edges.sp at the slow corner (``signoff sim design/alrivo_design.toml
edges --corner slow --samples 0``), on the schematic with the extracted alrivo_ea, at commit
c9e7285. It steps the load from 0.1 to 5 mA in active mode with edges of 1 us, 300 ns and 100 ns,
and at the two faster edges with capacitance added on the load side of VOUT, from an operating point
found as in the sign-off. The table below gives the undershoot in mV.

=====================  ======  ======  ======  ======  ======  ======
Edge time               none   100 pF  300 pF  1 nF    3 nF    10 nF
=====================  ======  ======  ======  ======  ======  ======
1 us                    53.1
300 ns                  199.7   175.0   152.3   129.0
100 ns                  868.7           522.0   303.4   166.8   98.6
=====================  ======  ======  ======  ======  ======  ======

With 100 pF on the macro the output cannot carry a fast step until the loop has moved GATE, which
takes a few hundred nanoseconds at the slow corner, so the undershoot grows by a factor of four at
300 ns and sixteen at 100 ns. Against the 150 mV of the specification's row, 300 ns edges need about
1 nF on the load side and 100 ns edges about 10 nF. The run did not check the loop's stability
with the added capacitance.

10. Not run
===========

The list below gives what these records leave out.

- The skewed process corners sf and fs, because the specification names typical, slow and fast
  corners of process.
- ss at 85 C and ff at -20 C as corners. The dc output rows reach them through their temperature
  sweep, and the other benches were not run there.
- The iq, psrr, noise, modes, linestep and brownout benches at the crossings.
- Mismatch at any corner other than tt and on any transient.
- The no-load cases of the stb bench in the model records, the model's supply rejection in sleep
  or at loads other than 5 mA, and the model's mismatch at any VIN or temperature other than each
  corner's own.
- The layout of the cells other than alrivo_ea, which are not drawn, so their wire loads are
  estimates.
