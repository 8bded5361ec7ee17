# ==================================================================================================
# decks.py    ngspice decks of the model's block runs
# ==================================================================================================
"""Each function returns one deck. Every deck includes the corner's header and the cell netlists
that signoff hands the command, so the blocks are exactly those that the benches simulate."""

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

# The amplifier with everything that loads GATE, D1, TA, TAIL and SPLIT in the regulator. VOUT is
# held by a source, so the loop is open and the source takes the output current.
AMPLIFIER = """
xbias  vin    0      en     mode   ib     vbl    rst    alrivo_bias
vbl    vbl    vout   0
xss    0      vref   vrefi  rst    gate   vout   ib     alrivo_ss
xea    vin    0      ib     vrefi  fb     vout   gate   d1   ta   tail  split  mode  alrivo_ea
xast   vin    0      ib     d1     ta     tail   split  vout   gate   mode   alrivo_assist
xpass  vin    gate   vpo    en                          alrivo_pass
vpo    vpo    vout   0
vo     vout   0      dc {vout_held} ac {ac_out}
.nodeset v(vrefi)=1.0 v(rst)=0
"""


def amplifier_dc(header, netlist, mode, sweep, line_step, name="amplifier"):
    """Open-loop transfer: FB = VREF + vd swept, at VIN and at VIN + line_step."""
    start, stop, step = sweep
    return (preamble(f"amplifier open loop, {mode}", header, netlist)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 vout_held={VOUT_HELD} ac_out=0 ac_in=0\n"
            + SOURCES + AMPLIFIER
            + "vfb    fb     fbx    0\nefb    fbx    0      vrefx  0      1\n"
            + f"""
.control
set noaskquit
dc vfb {start:.6f} {stop:.6f} {step:.3e}
write {name}_dc_{mode}.raw v(gate) i(vo) i(vpo) i(vbl) i(vin) v(xbias.nrs) v(nrep)
alterparam vin_step = {line_step}
reset
dc vfb {start:.6f} {stop:.6f} {step:.3e}
write {name}_line_{mode}.raw v(gate) i(vo) i(vpo) i(vbl)
.endc
.end
""")


def amplifier_ac(header, netlist, mode, case, target, gate_guess, fb_guess):
    """Small-signal runs at one operating point, set by a servo that is open above 1 Hz.

    The servo moves FB until the held output source takes `target` amperes, the load and divider
    current of the closed loop. It is bounded to 30 mV about the input that the static fit predicts,
    so Newton's method cannot leave the amplifier's linear range for a solution with the pass
    device fully on. Four runs follow: FB driven with GATE free, FB driven with GATE shorted to
    ground by 1 F (the amplifier's Gm1), VOUT driven with GATE shorted (the current of Cc through
    the split node, and the output admittance), and VIN driven with GATE free (supply rejection).
    """
    return (preamble(f"amplifier small signal, {case}", header, netlist)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 vout_held={VOUT_HELD}"
            + " ac_out=0 ac_in=0 ac_fb=1 cshort=1e-18\n"
            + SOURCES + AMPLIFIER
            + f"""
bservo fbs    0      v = {fb_guess:.6f} + 0.03 * tanh(3e6 * (i(vo) - {target:.6e}))
lservo fbs    fb     1g
cinj   fb     fbinj  1
vinj   fbinj  0      dc 0 ac {{ac_fb}}
cshort gate   gsh    {{cshort}}
vgsh   gsh    0      0
.nodeset v(gate)={gate_guess:.5f} v(fbs)={fb_guess:.6f} v(fb)={fb_guess:.6f}

.control
set noaskquit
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
.endc
.end
""")


def pass_dc(header, netlist, vin, vout_step, line_step, gate_step):
    """Pass current against GATE at VOUT held, at VOUT + vout_step and at VIN + line_step."""
    sweep = f"dc vg 0 {vin:.4f} {gate_step}"
    return (preamble("pass device", header, netlist)
            + f"""
vin    vin    0      {vin:.4f}
vg     gate   0      0
vo     vout   0      {VOUT_HELD}
ven    en     0      {vin:.4f}
xpass  vin    gate   vout   en     alrivo_pass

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
.endc
.end
""")


def divider(header, netlist):
    """Ratio and current of the divider at VOUT held, and its small-signal transfer."""
    return (preamble("divider", header, netlist)
            + f"""
vo     vout   0      dc {VOUT_HELD} ac 1
xfb    vout   fb     0      alrivo_fb

.control
set noaskquit
dc vo {VOUT_HELD} {VOUT_HELD} 1
write divider_dc.raw v(fb) i(vo)
{AC_SWEEP}
write divider_ac.raw v(fb) i(vo)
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


def closed_loop(header, netlist, top, mode, sweep):
    """The whole regulator over the mode's load range."""
    start, stop, step = sweep
    return (preamble(f"closed loop, {mode}", header, netlist, top)
            + f".param mode_on={1 if mode == 'active' else 0} vin_step=0 ac_in=0\n"
            + SOURCES
            + """iload  vout   0      10u
xdut   vin    vout   0      vref   en     mode          alrivo_ldo
.nodeset v(vout)=1.2 v(xdut.vrefi)=1.0 v(xdut.rst)=0
"""
            + f"""
.control
set noaskquit
dc iload {start} {stop} {step}
write closed_loop_{mode}.raw v(vout) v(xdut.gate) v(xdut.fb)
.endc
.end
""")
