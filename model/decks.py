# ==================================================================================================
# decks.py    ngspice decks of the model's block runs
# ==================================================================================================
"""Each function returns one deck. Every deck includes the corner's header and the cell netlists
that signoff hands the command, so the blocks are exactly those that the benches simulate."""
import re
from pathlib import Path

VOUT_HELD = 1.2
AC_SWEEP  = "ac dec 20 10 100meg"


def preamble(title, header, netlist, top=None):
    lines = [f"* Alrivo model block run, {title}", f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {top}")
    return "\n".join(lines) + "\n"


SOURCES = """
vin    vin    0      dc {vdd+vin_step} ac {ac_in}
ven    enx    0      {vdd}
ren    enx    en     10k
vmode  modex  0      {mode_on*vdd}
rmode  modex  mode   10k
vref   vrefx  0      1.0
rref   vrefx  vref   20k
irep   0      nrep   1u
xrrep  nrep   0      0      rhigh w=1u l=80u
"""

# The load of the whole regulator is a current sink that needs about 0.1 V, as in the benches, so
# that no operating point holds VOUT below VSS.
LOAD = "bload  vout   0      i = v(lset)*(1 - exp(-max(v(vout), 0)/25m))\n"
NODESET = (".nodeset v(vout)=1.2 v(xdut.vrefi)=1.0 v(xdut.vrefs)=1.0 v(xdut.rst)=0 v(xdut.xuvlo.dly)={vdd}\n"
           "+ v(xdut.xuvlo.uvh)=0 v(xdut.xuvlo.parkb)={vdd} v(xdut.xuvlo.park)=0 v(xdut.xuvlo.rl)=0\n")

# Forward path: every cell of the regulator on GATE, D1, TA, TAIL, SPLIT, VREFI or VOUT, one line
# each, with the nets named as in netlist/alrivo_ldo.spice. VOUT is held by a source, so the loop is
# open and the source takes the output current. The bias cell's bleeder returns to VOUT through vbl,
# and the pass device's sense finger through vpo. The current limit and the lockout are idle in
# regulation and are left out: their devices on GATE and SPLIT add under 50 fF, and their idle
# nodes, set by nanoamperes, stop the DC sweeps from converging.
FORWARD_PATH = [
    "xbias  vin    0      en     mode   ib     vbl    rst    vbn    alrivo_bias",
    "xss    0      vref   vrefi  rst    gate   vout   ib     alrivo_ss",
    "xea    vin    0      ib     vrefi  fb     vout   gate   d1   ta   tail  split  mode  alrivo_ea",
    "xast   vin    0      ib     d1     ta     tail   split  vout   gate   mode   alrivo_assist",
    "xpass  vin    gate   vpo    en     vpo                  alrivo_pass",
]

AMPLIFIER = "\n" + "\n".join(FORWARD_PATH) + """
vbl    vbl    vout   0
vpo    vpo    vout   0
vo     vout   0      dc {vout_held} ac {ac_out}
.nodeset v(vrefi)=1.0 v(rst)=0
"""


def amplifier_dc(header, netlist, mode, sweep, line_step, name="amplifier", temps=(), wide=None):
    """Open-loop transfer: FB = VREF + vd swept, at VIN, at VIN + line_step and at each of temps,
    the last runs over the wide sweep if one is given."""
    start, stop, step = sweep
    dc = f"dc vfb {start:.6f} {stop:.6f} {step:.3e}"
    start, stop, step = wide or sweep
    shifted = f"dc vfb {start:.6f} {stop:.6f} {step:.3e}"
    # reset returns the temperature to the header's, so the temperature runs come last
    drift = "".join(f"option temp = {temp:g}\n{shifted}\nwrite {name}_temp{index}_{mode}.raw v(gate) i(vo) i(vbl)\n"
                    for index, temp in enumerate(temps))
    if drift:
        drift = "alterparam vin_step = 0\nreset\n" + drift
    return (preamble(f"amplifier open loop, {mode}", header, netlist)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 vout_held={VOUT_HELD} ac_out=0 ac_in=0\n"
            + SOURCES + AMPLIFIER
            + "vfb    fb     fbx    0\nefb    fbx    0      vrefx  0      1\n"
            + f"""
.control
set noaskquit
{dc}
write {name}_dc_{mode}.raw v(gate) i(vo) i(vpo) i(vbl) i(vin) v(xbias.nrs) v(nrep)
alterparam vin_step = {line_step}
reset
{shifted}
write {name}_line_{mode}.raw v(gate) i(vo) i(vpo) i(vbl)
{drift}.endc
.end
""")


def amplifier_ac(header, netlist, mode, case, target, gate_guess, fb_guess, sensitivity):
    """Small-signal runs at one operating point, set by a servo that is open above 1 Hz.

    The servo moves FB until the held output source takes `target` amperes, the load and divider
    current of the closed loop. It is bounded to 30 mV about the input that the static fit predicts,
    so Newton's method cannot leave the amplifier's linear range for a solution with the pass
    device fully on, and its tanh spans 0.3 mV at FB for the predicted dI/dFB, so that Newton's
    method does not start on its flat tails. That servo leaves about a hundredth of the
    prediction's error, so a first operating point recentres it by one Newton step before the runs.

    Five runs follow: FB driven with GATE free, FB driven with GATE shorted to ground by 1 F (the
    amplifier's Gm1), VOUT driven with GATE shorted (the current of Cc through the split node, and
    the output admittance), VIN driven with GATE free (supply rejection), and FB driven through
    1 nF (the pair's input admittance, from the current through vfbin). The 1 F injection would
    leave that current, about 0.1 uA, in the rounding of its own large admittance.
    """
    return (preamble(f"amplifier small signal, {case}", header, netlist)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 vout_held={VOUT_HELD}"
            + " ac_out=0 ac_in=0 ac_fb=1 cshort=1e-18 cinj=1 recentre=0\n"
            + SOURCES + AMPLIFIER
            + f"""
bservo fbs    0      v = {fb_guess:.6f} + {{recentre}} + 0.03 * tanh((i(vo) - {target:.6e}) / {0.3e-3 * sensitivity:.6e})
lservo fbs    fbx    1g
cinj   fbx    fbinj  {{cinj}}
vinj   fbinj  0      dc 0 ac {{ac_fb}}
vfbin  fbx    fb     0
cshort gate   gsh    {{cshort}}
vgsh   gsh    0      0
.nodeset v(gate)={gate_guess:.5f} v(fbs)={fb_guess:.6f} v(fb)={fb_guess:.6f}

.control
set noaskquit
op
let recentre = v(fb) - {fb_guess:.6f} - (i(vo) - {target:.6e}) / {sensitivity:.6e}
alterparam recentre = $&recentre
reset
op
write amplifier_op_{case}.raw v(gate) v(fb) i(vo) i(vpo) v(split)
{AC_SWEEP}
write amplifier_fb_{case}.raw v(gate) i(vo)
alterparam cshort = 1
reset
{AC_SWEEP}
write amplifier_gm_{case}.raw i(vgsh)
alterparam ac_fb = 0
alterparam ac_out = 1
reset
{AC_SWEEP}
write amplifier_out_{case}.raw i(vgsh) i(vo)
alterparam cshort = 1e-18
alterparam ac_out = 0
alterparam ac_in = 1
reset
{AC_SWEEP}
write amplifier_vin_{case}.raw v(gate) i(vo)
alterparam ac_in = 0
alterparam ac_fb = 1
alterparam cinj = 1e-9
reset
{AC_SWEEP}
write amplifier_fbin_{case}.raw v(gate) v(fb) i(vfbin)
.endc
.end
""")


def pass_dc(header, netlist, vin, vout_step, line_step, drive_step, temps=()):
    """Pass current against the gate drive VIN - VG at VOUT held, at VOUT + vout_step, at
    VIN + line_step with the drive kept, and at each of temps."""
    sweep = f"dc vdrive 0 {vin:.4f} {drive_step}"
    drift = "".join(f"option temp = {temp:g}\n{sweep}\nwrite pass_temp{index}.raw i(vo)\n"
                    for index, temp in enumerate(temps))
    return (preamble("pass device", header, netlist)
            + f"""
vin    vin    0      {vin:.4f}
vdrive vin    gate   0
vo     vout   0      {VOUT_HELD}
ven    en     vin    0
xpass  vin    gate   vout   en     vout   alrivo_pass

.control
set noaskquit
{sweep}
write pass_dc.raw i(vo)
alter vo dc = {VOUT_HELD + vout_step:.4f}
{sweep}
write pass_vout.raw i(vo)
alter vo dc = {VOUT_HELD}
alter vin dc = {vin + line_step:.4f}
{sweep}
write pass_line.raw i(vo)
alter vin dc = {vin:.4f}
{drift}.endc
.end
""")


def divider(header, netlist):
    """Ratio and current of the divider at VOUT held, its transfer with FB unloaded, and the FB
    node's admittance with VOUT at AC ground, driven through 1 F so that its bias stays."""
    return (preamble("divider", header, netlist)
            + f"""
.param ac_out=1 cdrive=1e-18
vo     vout   0      dc {VOUT_HELD} ac {{ac_out}}
xfb    vout   fb     0      alrivo_fb
cdrive fb     fbd    {{cdrive}}
vfbd   fbd    0      dc 0 ac {{1-ac_out}}

.control
set noaskquit
dc vo {VOUT_HELD} {VOUT_HELD} 1
write divider_dc.raw v(fb) i(vo)
{AC_SWEEP}
write divider_ac.raw v(fb) i(vo)
alterparam ac_out = 0
alterparam cdrive = 1
reset
{AC_SWEEP}
write divider_fb.raw v(fb) i(vfbd)
.endc
.end
""")


def output_capacitor(header, netlist):
    return (preamble("output capacitor", header, netlist)
            + f"""
vo     vout   0      dc {VOUT_HELD} ac 1
xcout  vout   0      alrivo_cout

.control
set noaskquit
{AC_SWEEP}
write cout_ac.raw i(vo)
.endc
.end
""")


def offset_sample(header, netlist, sample, mode, sweep):
    """One mismatch sample: the amplifier's transfer and the divider's ratio."""
    start, stop, step = sweep
    return (preamble(f"mismatch sample {sample}, {mode}", header, netlist)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 vout_held={VOUT_HELD} ac_out=0 ac_in=0\n"
            + SOURCES + AMPLIFIER
            + "vfb    fb     fbx    0\nefb    fbx    0      vrefx  0      1\n"
            + f"vo2    vout2  0      {VOUT_HELD}\nxfb    vout2  fb2    0      alrivo_fb\n"
            + f"""
.control
set noaskquit
dc vfb {start:.6f} {stop:.6f} {step:.3e}
write offset_{mode}_{sample}.raw v(gate) i(vo) v(fb2)
.endc
.end
""")


def closed_loop(header, netlist, top, mode, sweep, points=()):
    """The whole regulator over the mode's load range, at the corner's VIN and temperature and then
    at each (VIN, temperature) of points. VIN, EN and MODE follow vdd, as in the dc bench.

    As in the dc bench, the load ramps over 400 us after 20 us at its start, slowly enough for the
    output to stay within about 0.3 mV of DC, and each run is written against the load at the
    points of the sweep. The operating point comes from a 200 us transient from power-up."""
    start, stop, step = sweep
    count = int(round((stop - start) / step)) + 1
    traces = ["v(vout)", "v(xdut.gate)", "v(xdut.fb)"]
    names = ["vout", "gate", "fb"]
    pick = "".join(f"let {name} = interpolate({{$ramp_plot}}.{trace})\n" for name, trace in zip(names, traces))

    def ramp(raw):
        return (f"""tran 0.5u 420u
set ramp_plot = $curplot
setplot new
compose time start=20u stop=420u lin={count}
setscale time
let load = interpolate({{$ramp_plot}}.v(lset))
{pick}setscale load
write {raw} {' '.join(names)}
setplot $ramp_plot
""")

    others = "".join(f"alterparam vdd = {vin:g}\nreset\noption temp = {temp:g}\n"
                     + ramp(f"closed_loop_{mode}_{index}.raw")
                     for index, (vin, temp) in enumerate(points))
    return (preamble(f"closed loop, {mode}", header, netlist, top)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 ac_in=0\n"
            + SOURCES
            + f"vload  lset   0      pwl(0 {start} 20u {start} 420u {stop})\n"
            + LOAD + """xdut   vin    vout   0      vref   en     mode          alrivo_ldo
""" + NODESET
            + f"""
.control
set noaskquit
optran 0 0 0 100n 200u 0
{ramp(f"closed_loop_{mode}.raw")}{others}.endc
.end
""")


# --------------------------------------------------------------------------------------------------
# Loop broken at FB
# --------------------------------------------------------------------------------------------------

def open_top(top, cell="alrivo_ldo", amplifier="alrivo_ea"):
    """The top level as the subcircuit CELL_open, with the amplifier's FB pin moved to FBEA and the
    probes of the stb bench between FBEA and the divider's FB."""
    text = Path(top).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends\b[^\n]*$", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ValueError(f"{top}: no subcircuit {cell}")
    joined = re.sub(r"\n\+", " ", found.group(0))
    lines, opened = [], False
    for line in joined.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            tokens[1] = f"{cell}_open"
            line = " ".join(tokens)
        elif tokens and tokens[-1].lower() == amplifier:
            count = sum(token.lower() == "fb" for token in tokens)
            if count != 1:
                raise ValueError(f"{top}: the {amplifier} instance has {count} pins on FB, one expected")
            line = " ".join("FBEA" if token.lower() == "fb" else token for token in tokens)
            opened = True
        elif tokens and tokens[0].lower() == ".ends":
            lines += ["VPROBE FBEA  FB    dc 0 ac {ac_v}", "IPROBE 0     FBEA  dc 0 ac {ac_i}"]
            line = f".ends {cell}_open"
        lines.append(line)
    if not opened:
        raise ValueError(f"{top}: no {amplifier} instance")
    return "\n".join(lines) + "\n"


def loop_gain(header, netlist, top, mode, loads):
    """Tian's two injections at FB, voltage then current, at each load, as in the stb bench."""
    runs = "".join(f"""alterparam iload_val = {load:.6e}
alterparam ac_v = 1
alterparam ac_i = 0
reset
ac dec 40 10 1g
write loop_{mode}_{index}_v.raw v(xdut.fb) v(xdut.fbea) i(v.xdut.vprobe)
alterparam ac_v = 0
alterparam ac_i = 1
reset
ac dec 40 10 1g
write loop_{mode}_{index}_i.raw v(xdut.fb) v(xdut.fbea) i(v.xdut.vprobe)
""" for index, load in enumerate(loads))
    return (preamble(f"loop gain, {mode}", header, netlist)
            + open_top(top)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 ac_in=0 iload_val=10u ac_v=0 ac_i=0\n"
            + SOURCES
            + """vload  lset   0      {iload_val}
""" + LOAD + """xdut   vin    vout   0      vref   en     mode          alrivo_ldo_open
""" + NODESET
            + f"""
.control
set noaskquit
optran 0 0 0 100n 200u 0
{runs}.endc
.end
""")
