=================
Alrivo protection
=================

Alrivo protects itself and its load with three circuits around the regulating loop, in two leaf
cells. A current limit (alrivo_ilim) holds the pass current in an overload or a short of VOUT. An
under-voltage lockout (alrivo_uvlo) parks GATE at VIN, empties the soft start and discharges VOUT
while VIN is too low for the loop, and holds them until the bias runs. A reference detector in the
same cell parks GATE while the filtered reference is below the input pair's range, so the output
stays at VSS until the loop can hold it, and stays there with VREF absent. In regulation the three
draw about 22 nA from VIN, the same in both modes, and none of them places a device in the signal
path of the loop. The figures of section 6 come from a sign-off run.

1. Connections
==============

The table below gives the nets that the two cells share with the rest of the macro.

=======  ==========================  ======================================================
Net      Cells                       Function
=======  ==========================  ======================================================
GATE     ilim, uvlo, ea, pass        pulled up by the limit, parked at VIN by the lockout
SPLIT    ilim, ea                    held at VIN while the limit acts
NS       pass, ilim                  drain of the sense finger in the pass array
VREFI    ilim, uvlo, ss, ea          clamped by the limit, emptied by the lockout
VREFS    uvlo, ss                    VREF switched to the soft-start resistor
VBN      bias, ilim, uvlo            core NMOS gate, copies of the 0.16 uA core current
RST      bias, uvlo                  bias start-up latch, high while EN is low
LIM      ilim, uvlo                  high while the limit acts
VOUT     ilim, uvlo                  sense return, discharge while parked
=======  ==========================  ======================================================

2. Current limit
================

2.1 Sense and threshold
-----------------------

One 10 um finger beside the pass segments (XPS in alrivo_pass) carries 1/200 of the pass current
into NS. RSN (11.7 kOhm of rhigh) returns it to VOUT, so it is part of the output current. MCL has
its gate on NS and its source on VOUT, and conducts once the drop across RSN reaches its
threshold, so

    I_lim = 200 VGS(MCL) / RSN

The threshold of MCL and the sheet resistance of rhigh both fall with temperature and move together
with the process as the corners pair them, so the limit spreads less than either. With the source
of MCL on VOUT, body effect raises the limit at a regulated output, and it is lowest into a short.
At 5 mA the drop across RSN is at most 0.4 V, and at 1.6 V and the slow corner the sense finger
sees the smaller VSD, so the limit cannot act on the specified load.

2.2 Loop
--------

MCL feeds the diode MLD, and MCP returns ten times its current into GATE. NL is therefore a low
impedance, GATE is the only slow node, and the loop needs no compensation of its own. Nothing flows
in MLD until MCL conducts. The loop can be opened at NS, where the limit bench injects.

2.3 Recovery
------------

When an overload goes, the pass device still carries the limit, and VOUT rises at about 100 V/us.
Two devices let the loop take GATE back within nanoseconds. MSK, a copy of MLD, holds SPLIT at VIN
while the limit acts, so Cc drives the current of the rising VOUT through M4B into GATE from the
first instant. MCV clamps VREFI to one PMOS threshold above FB through MCS, which LIM turns on only
during the limit, so the loop's target after the release is near 0.85 V and the output rises the
rest of the way with the soft start. LIM also holds the reference detector low, so that the clamp
never parks GATE.

3. Under-voltage lockout
========================

3.1 Threshold
-------------

MPT pulls OUT high against an 8 nA sink once

    VIN > VREF - VGS(MNF) + VSG(MPT)

MNF is a wide follower on the VREF pin in weak inversion and MPT a long and narrow PMOS. Both
thresholds fall with temperature and move together with the process, so the trip follows VREF: it
lies near 1.3 V rising and 1.15 to 1.2 V falling at every corner. Three more sinks, switched on by
UV, give the hysteresis. The sinks copy the core current through VBN, so the thresholds are the same
in both modes. MPB biases the PMOS copies from VBN alone, and MPF offers the follower twice its
current, so that MNF's drain stays near VIN down to the trip.

3.2 Release delay
-----------------

DLY is emptied at once when VIN falls below the threshold or RST rises, and charges only on a copy
of the MPB current. It therefore starts low at every power-up, stays low until the core runs, and
adds about 1 us after VIN passes the threshold. After a collapse of VIN it rests near VIN plus a
junction drop, and the inverter that reads it is skewed towards VIN, so a fast return still finds
UV high. XDK takes away the charge that a fast VIN ramp couples into DLY.

3.3 Actions
-----------

While UV is high, MVS opens the path from VREF to the soft start, so the pin carries no current,
MRV empties the 20 pF of the soft start, and GATE is parked. The loop therefore restarts from an
empty reference after every dip below the lockout. With EN low, RST empties DLY as well, so GATE is
parked and VOUT discharged in shutdown too.

4. Reference detector and output discharge
==========================================

MNV on VREFI pulls RL low against a copy of MPB. RL is high while VREFI is below about 0.5 V, and
PARKB = NOR(UV, RL) parks GATE through MPK (40 um). With VREF held at 0 V, RL stays high and GATE
stays parked. MDIS holds VOUT at VSS while GATE is parked, against the charge that VIN and Cc couple
into it before the loop starts, and lets go about 2 us after the park ends, through the weak XPKN
and CPK, so that SPLIT cannot pull VOUT below VSS while the input pair wakes.

5. Sequence at power-up
=======================

While VIN rises, GATE follows VIN through MPK and VOUT stays at VSS. The bias starts near 1 V, the
lockout releases near 1.3 V and DLY charges, the soft start begins from zero, and RL lets GATE go
once VREFI passes 0.5 V. The loop then takes the output up along the soft start without falling
back. An EN edge follows the same path from the release of RST.

6. Results
==========

The table below gives the figures of the protection over the three corners and both modes, from
the sign-off run at commit 65d16ce on the schematics with the extracted alrivo_ea.

===================================================================  ===============  ===============  ====================
Figure                                                               Limit            Range            Worst at
===================================================================  ===============  ===============  ====================
Short-circuit current, VIN 1.6 and 3.3 V                             <= 20 mA         7.3 to 12.2 mA   fast, 1.6 V
Limit held at 0.1 Ohm, operating point                               <= 20 mA         7.4 to 11.7 mA   fast
Overshoot after a short or 10 Ohm is released                        <= 5 %           0 to 0.07 %      fast
Limit loop phase margin                                              >= 45 deg        61.7 to 85.1     slow, active, short
Limit loop gain margin                                               >= 10 dB         24.9 to 33.5     slow
UVLO rising threshold                                                <= 1.55 V        1.27 to 1.38 V   fast
UVLO falling threshold                                               >= 1.0 V         1.11 to 1.18 V   slow
UVLO hysteresis                                                      >= 30 mV         147 to 204 mV    slow
UVLO transitions on the ramp, each way                               exactly 1        1                every corner
Overshoot after a dip below the lockout (0.8 V, 0.3 V, 20 mV below)  <= 5 %           0 to 0.06 %      fast, sleep
Fall of VOUT during start-up                                         <= 10 mV         5.6 to 7.7 mV    slow
VOUT with VREF at 0 V                                                <= 100 mV        5.3 to 6.0 mV    tt
Start-up time to 2 %                                                 <= 50 us         17.6 to 47.1 us  slow, sleep
Sleep ground current at tt, 3.3 V                                    <= 2.7 uA        2.68 uA          tt
Active ground current at tt, 3.3 V                                   <= 40 uA         35.8 uA          tt
===================================================================  ===============  ===============  ====================

The start-up at slow takes longer than before the protection (37.6 us then), because the loop now
waits for the lockout's release and for the reference to pass 0.5 V.

7. Simulation
=============

The lockout and the limit hold some of their idle nodes with nanoamperes, and the DC solvers of
ngspice cannot find the regulating state with them: gmin stepping pulls those nodes to VSS and
turns the park and the limit on. Every operating point is therefore found by a 200 us transient
from power-up (optran in the sign-off configuration), the benches load VOUT with a current sink
that needs about 0.1 V, and the dc bench sweeps its load by a slow ramp. Alrivo design failures,
section 28, gives the history.
