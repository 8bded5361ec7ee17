# Alrivo

Alrivo is a capacitor-less 1.2 V low-dropout regulator, delivered as a hard macro for the IHP
SG13G2 process. It powers the sensor core of a wearable patch from a 1.6 to 3.3 V input over -20 to
85 C and holds its output within 1.17 to 1.23 V without trim. A 100 pF MIM capacitor on the macro
is the only output capacitor. A sleep mode carries 10 to 200 uA on a few microamps of ground
current, and an active mode carries 10 uA to 5 mA with a faster loop.

The loop is a single-stage error amplifier driving a segmented hv PMOS pass device. It is
compensated indirectly: the compensation capacitor Cc is taken from VOUT into the low-impedance
split node of a split-length PMOS mirror, on the output side, so no capacitor bridges the pass
gate and the right-half-plane zero of Miller compensation is absent. The input pair is degenerated
by a resistor between its two tail halves, more in sleep than in active, which keeps the split
node's zero well above the loop's crossover. A beta-multiplier bias with its own start-up feeds the
amplifier, MODE scales its output tenfold, and the reference is soft-started inside the macro.
A current limit holds the output current into a short near 7 to 12 mA, and an under-voltage
lockout parks the pass gate, empties the soft start and holds VOUT at VSS below about 1.2 V of VIN
and while VREF is absent (doc/protection.rst).

```
 VIN ──┬──────────────────────────┬────────────────────────────────────┬───────────────┐
       │                          │                                    │               │
 EN ───┼─►┌─────────────┐ IB      ├─►┌──────────────────────────┐ GATE ├─►┌────────────┴─┐
 MODE ─┴─►│ alrivo_bias ├─────────┴─►│ alrivo_ea (drawn)        ├──────┴─►│ alrivo_pass  │
          │ beta mult.  │            │ NMOS pair, 11.6 uA tail  │         │ 20 x 100 um  │
          │ start-up    │  RST       │ RS 150 k / 9 k (MODE)    │◄─ VOUT  │ hv PMOS      │
          │ x10 output  ├──┐         │ split-length mirror      │         │ EN pull-up   │
          └──────┬──────┘  │         │ Cc 7.5 pF to SPLIT       │         └──────┬───────┘
                 │ IBL     │         └──┬──────────┬────────┬───┘                │
                 │(active) │  ┌─────────┴──┐  FB   │  D1, TA, TAIL, SPLIT        │
                 │         └─►│ alrivo_ss  │       │  ┌─────┴──────────────┐     │
 VREF 1.00 V ────┼───────────►│ RC soft    │       │  │ alrivo_assist      │     │
 20 kOhm         │            │ start      │       │  │ boost, slew sense, │     │
                 │            └────────────┘       │  │ active keep-alive  │     │
                 └─────────────────────────────────┼──┴────────────────────┴─────┴────► VOUT
                                                   │      ┌────────────┐  ┌──────────────┐
                                                   └──────┤ alrivo_fb  │  │ alrivo_cout  │
                                                          │ rhigh 1:5  │  │ 100 pF MIM   │
 VSS ─────────────────────────────────────────────────────┴────────────┴──┴──────────────┘

 alrivo_ilim  current limit: sense finger in alrivo_pass, pulls GATE up, holds SPLIT, clamps VREFI
 alrivo_uvlo  lockout on VIN and reference detector: parks GATE, empties VREFI, discharges VOUT
```

## 1. Results

The table below gives every figure of the specification and the main figures of the design. All
of them come from one run of `signoff run signoff/alrivo.toml` at commit 65d16ce. The source
column says where each figure comes from. "Schematic" figures are transistor simulations in which
every bench simulates the extracted netlist of the drawn core alrivo_ea together with the
schematics of the other eight cells (bias, soft start, assist, pass device, divider, output
capacitor, current limit and lockout) with estimated wire loads; signoff labels them "on the
schematic", because the netlist is not extracted whole. "Model" figures come from the Python model
that the model bench of the same run fits at each corner from block runs of those netlists. The row
marked "extracted" comes from `signoff run signoff/alrivo_ea.toml` at the same commit, on the
extracted core alone. The typical column is the tt corner (2.5 V, 27 C) unless a VIN is named, and
the worst column names the corner that gave it. Corners are tt (tt, 2.5 V, 27 C), slow (ss, 1.6 V,
-20 C, wcs passives) and fast (ff, 3.3 V, 85 C, bcs passives). The output rows also sweep VIN over
1.6 and 3.3 V and temperature over -20, 27 and 85 C at each corner, and the mismatch rows run 30
fixed seeds at tt. Phase margins of the regulation loop are those of the loop opened at FB, with
the local loop through Cc closed. A break at the pass gate opens that local loop as well and reads
below 45 deg at full load.

| Figure                                           | Limit            | Typical            | Worst                | Worst at             | Source    |
|--------------------------------------------------|------------------|--------------------|----------------------|----------------------|-----------|
| Output, lowest, both load ranges                 | >= 1.17 V        | 1.1983 V           | 1.1971 V             | slow, 85 C, 1.6 V    | schematic |
| Output, highest, both load ranges                | <= 1.23 V        | 1.2033 V           | 1.2067 V             | fast, 85 C, 3.3 V    | schematic |
| Output over 30 mismatch samples                  | 1.17 to 1.23 V   | -                  | 1.1917 to 1.2102 V   | tt, 3.3 V            | schematic |
| Phase margin, sleep, 10 uA                       | >= 45 deg        | 92.7 deg           | 86.4 deg             | fast                 | schematic |
| Phase margin, sleep, 200 uA                      | >= 45 deg        | 97.1 deg           | 95.4 deg             | fast                 | schematic |
| Phase margin, active, 10 uA                      | >= 45 deg        | 73.6 deg           | 67.2 deg             | fast                 | schematic |
| Phase margin, active, 5 mA                       | >= 45 deg        | 90.1 deg           | 88.4 deg             | fast                 | schematic |
| Undershoot, 0.1 to 5 mA in 1 us, active          | <= 150 mV        | 44.8 mV            | 52.6 mV              | slow                 | schematic |
| Ground current, active, no load                  | <= 40 uA         | 35.8 uA (3.3 V)    | -                    | tt only              | schematic |
| Ground current, sleep, no load                   | <= 3 uA          | 2.68 uA (3.3 V)    | -                    | tt only              | schematic |
| Start-up to 2 %, active, 10 us ramp              | <= 50 us         | 28.3 us            | 46.2 us              | slow                 | schematic |
| Start-up to 2 %, sleep, 10 us ramp               | <= 50 us         | 28.8 us            | 47.1 us              | slow                 | schematic |
| Start-up overshoot, active and sleep             | <= 5 %           | 0.0 %              | 0.03 %               | fast, sleep          | schematic |
| Bias start-up to 90 %                            | <= 20 us         | 5.2 us             | 8.0 us               | slow                 | schematic |
| PSRR at 100 kHz, 5 mA (stretch)                  | >= 30 dB         | 16.3 dB            | 12.6 dB              | slow, unmet          | schematic |
| Output noise, 10 Hz to 100 kHz (stretch)         | <= 60 uVrms      | 50.3 uVrms         | 51.2 uVrms           | slow                 | schematic |
| Short-circuit current, VIN 1.6 and 3.3 V         | <= 20 mA         | 9.0 to 9.5 mA      | 12.2 mA              | fast, 1.6 V          | schematic |
| Overshoot after a short or 10 Ohm is released    | <= 5 %           | 0.04 %             | 0.07 %               | fast                 | schematic |
| Current-limit loop, phase and gain margin        | >= 45 deg, 10 dB | 66.2 deg, 27.6 dB  | 61.7 deg, 24.9 dB    | slow                 | schematic |
| Lockout, rising and falling VIN                  | <= 1.55, >= 1.0 V| 1.31 and 1.14 V    | 1.38 and 1.11 V      | fast / slow          | schematic |
| Lockout hysteresis                               | >= 30 mV         | 163 mV             | 147 mV               | slow                 | schematic |
| Overshoot after a dip below the lockout (0.8 V, 0.3 V, 20 mV below) | <= 5 %           | 0.0 %              | 0.06 %               | fast, sleep          | schematic |
| Fall of VOUT during start-up                     | <= 10 mV         | 6.4 mV             | 7.7 mV               | slow                 | schematic |
| Output with VREF held at 0 V                     | <= 100 mV        | 6.0 mV             | 6.0 mV               | tt                   | schematic |
| Lowest phase margin, six loads per mode          | >= 45 deg        | 73.6 deg           | 67.2 deg             | fast, active         | schematic |
| Lowest gain margin, six loads per mode           | >= 10 dB         | 17.1 dB            | 16.2 dB              | slow, sleep          | schematic |
| Highest loop gain above 3 x UGF                  | <= -6 dB         | -8.1 dB            | -8.1 dB              | tt, sleep            | schematic |
| Smallest \|1 + T\|                               | >= 0.5           | 0.79               | 0.76                 | slow, sleep          | schematic |
| Phase margin, sleep, no load                     | >= 35 deg        | 53.1 deg           | 46.5 deg             | fast                 | schematic |
| Phase margin, active, no load                    | >= 40 deg        | 62.7 deg           | 60.4 deg             | fast                 | schematic |
| Tail VDS, lowest                                 | >= 100 mV        | -                  | 151 mV               | slow                 | schematic |
| M4B VSD, lowest                                  | >= 230 mV        | -                  | 244 mV               | fast                 | schematic |
| Sleep ground current, held to 2.7 uA             | <= 2.7 uA        | 2.68 uA (3.3 V)    | -                    | tt only              | schematic |
| Load step from no load to 5 mA, active           | <= 150 mV        | 99.6 mV            | 139.4 mV             | slow                 | schematic |
| Load step from 10 uA to 5 mA, active             | <= 150 mV        | 82.4 mV            | 105.8 mV             | slow                 | schematic |
| Load step from 10 to 200 uA, sleep               | <= 150 mV        | 97.2 mV            | 136.0 mV             | slow                 | schematic |
| Release from 5 mA to 10 uA, active               | <= 150 mV        | 79.9 mV            | 84.5 mV              | slow                 | schematic |
| Shutdown current, EN low                         | <= 1000 nA       | 5.2 nA             | 52.7 nA              | fast                 | schematic |
| Enable time to 98 %                              | <= 50 us         | 21.2 us            | 37.2 us              | slow                 | schematic |
| Enable overshoot                                 | <= 5 %           | 0.07 %             | 0.12 %               | fast                 | schematic |
| Output glitch, sleep to active, 100 uA / 10 uA   | <= 30 mV         | 21.2 / 13.5 mV     | 27.9 / 20.6 mV       | fast                 | schematic |
| Output glitch, active to sleep, 100 uA / 10 uA   | <= 30 mV         | 14.1 / 7.9 mV      | 19.4 / 9.8 mV        | fast                 | schematic |
| Brown-out to 0.8 V, sleep and active             | <= 5 %           | 0.0 %              | 0.06 %               | fast, sleep          | schematic |
| Line step, 0.3 V in 1 us, 200 uA or 5 mA         | <= 30 mV         | 220 mV             | 245 mV               | slow, sleep, unmet   | schematic |
| alrivo_ea open-loop gain into the pass gate      | >= 39 dB         | 44.4 dB            | 40.9 dB              | slow, 5 mA           | extracted |
| Model against transistors, DC output over load   | <= 5 mV          | 0.76 mV            | 0.97 mV              | slow                 | model     |
| Model against transistors, other VIN and temperatures | <= 5 mV     | 1.18 mV            | 2.51 mV              | fast                 | model     |
| Model against transistors, phase margin          | <= 3 deg         | 0.31 deg           | 0.44 deg             | fast                 | model     |
| Model static error, offset and load regulation   | <= 8 mV          | 3.31 mV            | 6.68 mV              | fast                 | model     |
| Model output window, 3 sigma of fitted spread    | 1.17 to 1.23 V   | 1.1899 to 1.2118 V | 1.1892 to 1.2158 V   | slow / fast          | model     |
| Model p2 / UGF, sleep                            | >= 2.2           | 8.38               | 5.34                 | fast                 | model     |
| Model p2 / UGF, active                           | >= 2.2           | 3.83               | 2.63                 | fast                 | model     |

Two figures are unmet. The PSRR stretch row misses at every corner and is printed as such by
signoff, because the loop gain at 100 kHz is only 3 to 7 with a current-sink load. A 0.3 V VIN
step moves the output by up to 245 mV in sleep, because the pass current changes through its
output conductance faster than a sleep loop of about 60 kHz can correct it; that loop with 100 pF
bounds the step far above 30 mV within the sleep ground current. It is a project row, listed in
`signoff/pending` after its recorded attempts (Alrivo design failures, section 11).

The model is compared with transistors at points its fit does not use: the dc bench's other VIN
and temperatures, and a loop-gain run at the stb bench's loads (model and schematic, same run;
Alrivo loop design, section 5). The transistors' output over load comes from a 400 us load ramp,
which stays within about 1 mV of DC. A model with its divider ratio 1 % off is caught at every
corner; one with its amplifier gain halved is caught at slow and fast only, and one with its
offset removed at no corner, because the output moves only a few millivolts over VIN, temperature
and load (Alrivo design review, section 9). Records of the model over the whole grid, over load in
fine steps and over frequency are in doc/records.rst, made with the model of commit 1aac5d6 and
not repeated since.

The current limit, the lockout and the reference detector are described in doc/protection.rst.
Load edges faster than 1 us need capacitance on the load side, about 1 nF for 300 ns edges and
10 nF for 100 ns edges at the slow corner (schematic, `make edges` at commit c9e7285, doc/records.rst
section 9). That capacitance lowers the phase margin below 45 deg (seen with 1 nF in active mode at
10 uA).

The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the electrical
characteristics per mode, the protection and the typical curves, each labelled with its source and
run.

Outside CI, the shortest bench of each block was run at six crossings of process, VIN,
temperature and passives, and a 300-sample mismatch run of the dc bench at tt (`make crossings`
and `make mismatch`, recorded in doc/records.rst). Both were made at commit 2005a3d, before the
current limit and the lockout were added. Every row held at every crossing, and the output stayed
within 1.1868 to 1.2128 V over the 300 samples (schematic with the extracted alrivo_ea).

The drawn core is signed off on its own by `signoff run signoff/alrivo_ea.toml` (SIGNOFF PASS at
commit 65d16ce): zero DRC errors in the kit's deck, an LVS match, its open-loop gain row at tt,
slow and fast on the extracted netlist, and its planted layout fault caught. The cell is
107.8 x 126.2 um, with the tail units mirrored about the reference so that both tail halves have
their centroid on it. A picture of it is in `doc/alrivo_ea_layout.png`.

Each sign-off run applies the planted faults of `tests/faults/` to copies and requires their rows to
fail: Cc at a quarter of its area in the schematic and the layout script (phase margin in active at
10 uA), the keep-alive sink on GATE drawn at 1 um against its 4 um twin (the model's static error),
the current limit's sense resistor at a quarter of its length (the short-circuit current of the
limit bench) and, in the drawn core's own configuration, a missing via stack on D1 (LVS). All four were caught at commit 65d16ce.

## 2. Pins

The macro has six pins, listed below in the order of the alrivo_ldo subcircuit.

| Pin  | Direction | Range           | Function                                                   |
|------|-----------|-----------------|------------------------------------------------------------|
| VIN  | supply    | 1.6 to 3.3 V    | input supply and n-well of every PMOS                      |
| VOUT | output    | 1.2 V           | regulated output, 100 pF on the macro                      |
| VSS  | ground    | 0 V             | ground and substrate                                       |
| VREF | input     | 1.00 V          | reference, driven through its 20 kOhm source impedance     |
| EN   | input     | 0 or VIN        | high enables the regulator, low parks the pass gate at VIN |
| MODE | input     | 0 or VIN        | low selects sleep, high selects active                     |

## 3. Building and checking

The project needs these tools on the machine: ngspice 45 with the OSDI models of the IHP SG13G2
kit, the kit itself under `$PDK_ROOT/ihp-sg13g2`, KLayout with the kit's PCell library, GNU make,
Python 3 with the packages of `requirements.txt`, and `signoff`. The model reads ngspice raw
files with spicelib's RawRead, fits with NumPy and SciPy and is tested with pytest; the datasheet
plots use matplotlib. `.ci/run` installs these packages with pip. Signoff is the project's
sign-off tool. It runs every bench at every corner, holds each figure to its row and prints a
verdict as its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Operating points are found by a 200 us transient from power-up (`optran` in the configuration),
because the DC solvers of ngspice do not find the regulating state with the lockout and the limit
in the circuit (Alrivo design failures, section 28). Signoff notes this for the benches concerned.

The commands below cover normal work. The test command is `make check`.

| Command             | What it does                                                                          |
|---------------------|---------------------------------------------------------------------------------------|
| `make gds`          | draws alrivo_ea with layout/alrivo_ea.py into build/gds/alrivo_ea.gds                 |
| `make sim`          | runs every bench at tt without mismatch in one signoff sim over all cores, prints every row with the pending and stretch rows marked, and fails only when a run fails or another row misses |
| `make check`        | builds the GDS, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` |
| `make review`       | the design-review runs on patched copies, outside CI                                  |
| `make crossings`    | the shortest bench of each block at the crossing corners, outside CI (doc/records.rst) |
| `make mismatch`     | 300 mismatch samples of the dc bench at tt, outside CI (doc/records.rst)               |
| `make design-table` | operating points and poles behind doc/design.rst, outside CI                          |
| `make edges`        | undershoot against load edge time and load-side capacitance at slow, outside CI (doc/records.rst) |
| `make layout-png`   | redraws doc/alrivo_ea_layout.png from the GDS                                         |
| `make curves`       | draws the typical curves of the datasheet from the run that `make check` leaves       |
| `make datasheet`    | writes doc/datasheet_tables.rst from the same run                                     |
| `make model-records` | the model over the VIN, temperature, load and mode grid, over load and over frequency, outside CI (doc/records.rst) |

`make check` first runs the model's pytest cases (model/test_*.py), then signs off. CI runs
`.ci/run`, which installs the Python packages, checks for the tools and then runs `make check`.
On a clean clone at commit cdfcd7d, `.ci/run` took 40 min 22 s on the 8-core machine, 18 min 41 s
of it in the planted faults of signoff/alrivo.toml.

## 4. Open items

The list below follows `signoff/pending`, which CI prints after every run, and adds the stretch
row that signoff prints as unmet. Its figures come from the same sign-off run as section 1.

| Item                    | State                                                                    |
|-------------------------|--------------------------------------------------------------------------|
| line step               | 245 mV for a 0.3 V step in 1 us, against 30 mV, after three attempts     |
| PSRR (stretch)          | 12.6 dB at slow, against 30 dB; printed unmet, gates nothing             |

Some risks are not rows. With 1.5 pF more on GATE at the slow corner, the steps from light load
rise to 190 to 267 mV (Alrivo design review, section 5), so the gate load of the pass device must
stay near its estimate when that cell is drawn. The start-up at slow now takes 46 to 47 us against
50 us, because the loop waits for the lockout and the reference detector. The sleep ground current
is 2.68 uA against the 2.7 uA row.

There is no logic in this IP, so there is no logic bench and no OpenROAD flow.

## 5. Repository

| Folder          | Contents                                                                          |
|-----------------|-----------------------------------------------------------------------------------|
| `netlist/`      | one hand-written SPICE file per leaf cell, and the top level alrivo_ldo           |
| `layout/`       | the klayout.db script that draws alrivo_ea and its Cc                             |
| `bench/`        | one ngspice deck per bench                                                        |
| `signoff/`      | the locked limits, the two configurations and the pending list                    |
| `crossings/`    | the crossing-corner configuration and the scripts that tabulate records           |
| `design/`       | the operating-point and load-edge decks, the script behind the tables of doc/design.rst, and the row marker of make sim |
| `model/`        | the Python model, its block decks, fits, the model bench, records and pytest cases |
| `tests/faults/` | planted faults that the sign-off must catch                                       |
| `tests/cases/`  | patches for the design-review runs                                                |
| `doc/`          | datasheet, loop design, protection, design review, design failures, records, the typical curves and layout picture, and the scripts that draw them |
