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
same in all 31 bench runs of both targets.

The netlists, layout and benches that were run are those of commit b24db3e
(b24db3eb1f57dbec63290de0eda8507450ca58ba), with no uncommitted change to ``netlist/``,
``layout/`` or ``bench/`` at the start or the end of either run. The crossings were started at
that commit. The mismatch run was started at 5d94a5b (5d94a5b998eb6d7660ba35b8bf3ff2840b9ec24f),
which changes only documents, the ``sim`` target of the Makefile and ``signoff/pending``.

1. Runs
=======

Both runs are make targets, and both build the GDS first. The table below gives the command that
each target runs, the number of ngspice runs behind it and its wall time, GDS build included, on
the 8-core machine, which was shared with other jobs at the time. The crossings take one command
for each bench and corner, 30 in all.

==================  =================================================================================  ============  ===========
Target              Command                                                                            ngspice runs  Wall time
==================  =================================================================================  ============  ===========
``make crossings``  ``signoff sim crossings/alrivo_crossings.toml BENCH --corner CORNER --samples 0``  84            29 min 46 s
``make mismatch``   ``signoff sim signoff/alrivo.toml dc --corner tt --samples 300``                   607           7 min 32 s
==================  =================================================================================  ============  ===========

The crossings run one bench at a time, and the bias, stb and loadstep benches are a single ngspice
run at each corner, so most of their wall time is spent on one core. The six stb runs took
13 min 14 s of it and the six loadstep runs 7 min 59 s. The mismatch run spreads its runs over
all cores.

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
the first cut for its start-up overshoot, and in this run it gives the lowest tail headroom. hbt
follows the other passives and has no effect, because the design contains no bipolar device.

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

Every one of the 30 bench runs finished, and no run printed an error, so the bias started and the
loop regulated at each crossing. The table below gives, for each bench and corner, the rows met
out of the rows judged.

========  ===============  ===============  ===============  ==============  ==============  ==============
Bench     ss_cold_3v3_wcs  ss_cold_1v6_bcs  ss_cold_3v3_bcs  ff_hot_1v6_bcs  ff_hot_1v6_wcs  ff_hot_3v3_wcs
========  ===============  ===============  ===============  ==============  ==============  ==============
bias      pass 3/3         pass 3/3         pass 3/3         pass 3/3        pass 3/3        pass 3/3
dc        pass 7/7         fail 6/7         fail 6/7         pass 7/7        pass 7/7        pass 7/7
stb       pass 16/16       pass 16/16       pass 16/16       pass 16/16      pass 16/16      pass 16/16
startup   pass 9/9         pass 9/9         pass 9/9         pass 9/9        pass 9/9        pass 9/9
loadstep  pass 7/7         pass 7/7         pass 7/7         pass 7/7        pass 7/7        pass 7/7
========  ===============  ===============  ===============  ==============  ==============  ==============

The worst value of each row at each corner is given below. A value marked x misses its row. The
script prints loop_distance with one decimal. Its values lie between 0.78 (sleep,
ss_cold_3v3_wcs) and 0.87 (active, ss_cold_1v6_bcs and ss_cold_3v3_bcs).

============================  =================  ===============  ===============  ===============  ==============  ==============  ==============
Row                           Limit              ss_cold_3v3_wcs  ss_cold_1v6_bcs  ss_cold_3v3_bcs  ff_hot_1v6_bcs  ff_hot_1v6_wcs  ff_hot_3v3_wcs
============================  =================  ===============  ===============  ===============  ==============  ==============  ==============
bias_startup                  <= 20 us           4.4              8.0              4.4              6.9             6.7             3.8
bias_bias                     0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
bias_output                   1.17 to 1.23 V     1.2030           1.2042           1.2042           1.2067          1.2054          1.2066
regulation_typical_low        >= 1.17 V          1.1978           1.1973           1.1982           1.1983          1.1977          1.1981
regulation_typical_high       <= 1.23 V          1.2032           1.2038           1.2038           1.2062          1.2049          1.2059
vout_low                      >= 1.17 V          1.1969           1.1973           1.1973           1.1982          1.1977          1.1977
vout_high                     <= 1.23 V          1.2056           1.2067           1.2067           1.2073          1.2059          1.2059
dc_bias                       0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
tail_headroom                 >= 100 mV          127.4            88.2 x           84.4 x           127.9           191.3           188.6
mirror_headroom               >= 230 mV          545.5            553.2            546.5            251.2           251.1           244.5
pm_sleep_light                >= 45 deg          95.4             92.7             92.1             87.4            92.7            92.3
pm_sleep_full                 >= 45 deg          97.7             96.6             96.2             95.7            97.4            97.1
pm_active_light               >= 45 deg          80.7             75.6             75.2             69.5            75.3            75.4
pm_active_full                >= 45 deg          91.3             89.4             89.2             88.8            91.2            91.2
stb_bias                      0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
stb_output                    1.17 to 1.23 V     1.2037           1.2042           1.2042           1.2067          1.2055          1.2067
pm_sleep_noload               >= 35 deg          61.7             59.1             58.5             47.7            50.6            50.7
pm_active_noload              >= 40 deg          69.5             66.4             66.8             62.6            65.3            66.3
pm_lowest_sleep               >= 45 deg          95.4             92.7             92.1             87.4            92.7            92.3
gm_lowest_sleep               >= 10 dB           17.0             17.4             17.7             18.3            17.5            17.8
loop_peak_sleep               <= -6 dB           -8.5             -8.3             -8.3             -8.4            -8.1            -8.4
loop_distance_sleep           >= 0.5             0.8              0.8              0.8              0.8             0.8             0.8
pm_lowest_active              >= 45 deg          80.7             75.6             75.2             69.5            75.3            75.4
gm_lowest_active              >= 10 dB           17.9             19.6             19.3             20.5            18.8            18.0
loop_peak_active              <= -6 dB           -9.5             -9.9             -10.0            -9.9            -9.6            -9.5
loop_distance_active          >= 0.5             0.9              0.9              0.9              0.8             0.9             0.9
startup_active_time           <= 50 us           33.5             23.0             19.3             18.7            29.8            27.0
startup_sleep_time            <= 50 us           34.3             23.4             20.0             19.2            30.6            27.9
startup_active_overshoot      <= 5 %             0.0              0.0              0.0              0.0             0.0             0.0
startup_sleep_overshoot       <= 5 %             0.0              0.0              0.0              0.0             0.0             0.1
startup_bias                  0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
startup_output                1.17 to 1.23 V     1.2037           1.2042           1.2042           1.2067          1.2055          1.2067
startup_sleep_overshoot_vin   <= 5 %             0.0              0.0              0.0              0.0             0.1             0.1
startup_active_overshoot_vin  <= 5 %             0.0              0.0              0.0              0.0             0.0             0.0
startup_time_vin              <= 50 us           37.7             23.4             23.4             19.2            30.6            30.6
undershoot                    <= 150 mV          48.0             44.8             43.0             47.8            52.7            49.7
loadstep_bias                 0.064 to 0.352 uA  0.103            0.165            0.176            0.302           0.176           0.184
loadstep_output               1.17 to 1.23 V     1.2037           1.2042           1.2042           1.2067          1.2055          1.2067
step_from_noload              <= 150 mV          118.7            88.5             80.0             85.8            117.0           106.7
step_from_light               <= 150 mV          92.2             74.7             67.9             76.0            96.4            90.4
step_sleep                    <= 150 mV          120.9            77.8             70.0             76.3            123.8           114.6
release_overshoot             <= 150 mV          82.8             78.5             74.6             80.3            90.8            86.3
============================  =================  ===============  ===============  ===============  ==============  ==============  ==============

Every missed row is listed below with the point of its worst value.

=====  ===============  =============  ====================================================
Bench  Corner           Item           Result
=====  ===============  =============  ====================================================
dc     ss_cold_1v6_bcs  tail_headroom  missed: 88.1763 mV (at least 100) at ss_cold_1v6_bcs
dc     ss_cold_3v3_bcs  tail_headroom  missed: 84.4396 mV (at least 100) at ss_cold_3v3_bcs
=====  ===============  =============  ====================================================

One row misses. The tail headroom falls short at ss and -20 C with rhigh and MIM at bcs, with
88.2 mV at 1.6 V and 84.4 mV at 3.3 V against 100 mV. The core current there is 0.165 and
0.176 uA, against 0.103 uA at ss_cold_3v3_wcs, where the row holds with 127.4 mV. The miss follows
the passives and not VIN. The locked slow corner pairs ss with wcs passives, so CI does not see
this case. The runs were made without mismatch, which spreads the tail VDS at tt by 4.6 mV sigma
(section 4).

Every other row holds at every crossing. The output stays between 1.1969 V (ss_cold_3v3_wcs at
85 C and 1.6 V) and 1.2073 V (ff_hot_1v6_bcs at 85 C and 3.3 V). The start-up overshoot is 0.1 %
at worst, and the slowest start-up takes 37.7 us (sleep, ss_cold_3v3_wcs at 1.6 V) against 50 us.

The rows that hold with the least margin are given below.

===================  =========  =========  ===============  ============
Row                  Limit      Worst      Corner           Margin
===================  =========  =========  ===============  ============
mirror_headroom      >= 230 mV  244.5 mV   ff_hot_3v3_wcs   14.5 mV
loop_peak_sleep      <= -6 dB   -8.1 dB    ff_hot_1v6_wcs   2.1 dB
pm_sleep_noload      >= 35 deg  47.7 deg   ff_hot_1v6_bcs   12.7 deg
startup_time_vin     <= 50 us   37.7 us    ss_cold_3v3_wcs  12.3 us
step_sleep           <= 150 mV  123.8 mV   ff_hot_1v6_wcs   26.2 mV
step_from_noload     <= 150 mV  118.7 mV   ss_cold_3v3_wcs  31.3 mV
===================  =========  =========  ===============  ============

The tail headroom miss is not mended in the netlists of this record, and no locked corner covers
it, so it stays open until the design or the list of open items takes it up.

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
Lowest VOUT (vout_min)   1.1880 V at tt vdd=1.6, sample 258
Highest VOUT (vout_max)  1.2135 V at tt vdd=3.3, sample 199
=======================  ===============================================

The spread of the two output figures at each VIN is given below, in volts except for sigma.

==========  ========  ========  ==========  ===================  ===================
Condition   Figure    Mean (V)  Sigma (mV)  Lowest (V)           Highest (V)
==========  ========  ========  ==========  ===================  ===================
tt vdd=1.6  vout_min  1.1972    3.24        1.1880 (sample 258)  1.2057 (sample 270)
tt vdd=1.6  vout_max  1.2037    3.25        1.1951 (sample 258)  1.2121 (sample 199)
tt vdd=3.3  vout_min  1.1977    3.48        1.1883 (sample 258)  1.2071 (sample 199)
tt vdd=3.3  vout_max  1.2041    3.54        1.1952 (sample 258)  1.2135 (sample 199)
==========  ========  ========  ==========  ===================  ===================

The nearest limit is 7.3 sigma from the mean (vout_max at 3.3 V). The extremes keep 18.0 mV
(1.1880 V) and 16.5 mV (1.2135 V) from the window of 1.17 to 1.23 V. The tail VDS of the same
samples spans 125.0 to 154.9 mV at 1.6 V and 122.3 to 152.0 mV at 3.3 V (sigma 4.6 mV), against
140.4 and 137.8 mV without mismatch. The run does not cover mismatch at the other corners, at the
crossings or on any transient.

5. First cut
============

The first version of this record was made at commit 5da5ae6 on the schematic netlists alone,
before the core was drawn, the input pair degenerated and the reference soft-started. Its main
figures are set against this run below.

==================================================  ========================  ==================
Figure                                              First cut                 This run
==================================================  ========================  ==================
Crossing bench runs that failed                     6 of 30                   2 of 30
Tail headroom, ss_cold_1v6_bcs and ss_cold_3v3_bcs  84.6 and 80.6 mV          88.2 and 84.4 mV
Start-up overshoot, worst crossing                  15.0 % (ss_cold_3v3_bcs)  0.1 %
Start-up time, worst crossing                       13.1 us                   37.7 us
Mismatch yield                                      300 of 300                300 of 300
VOUT over 300 samples                               1.1917 to 1.2097 V        1.1880 to 1.2135 V
Sigma of VOUT                                       2.40 to 2.52 mV           3.24 to 3.54 mV
Wall time, crossings                                7 min 2 s                 29 min 46 s
Wall time, mismatch                                 5 min 56 s                7 min 32 s
==================================================  ========================  ==================

In the first cut the start-up overshoot missed 5 % at four of the six crossings, in sleep and in
active. Those rows now hold. The tail headroom miss at ss with bcs passives is still open. The stb
and loadstep benches have since gained rows (16 and 7 in place of 9 and 3).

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
