Design failures
===============

Each failure below was met while the first cut was brought up. Every figure comes from
a ``signoff sim`` run of the named bench on the schematic, or from a scratch deck run
the same way where the text says so.

CMOS switches dead at mid-rail
------------------------------

At ss_cold (1.62 V, -20 C) a 10 um transmission gate measured 97 kohm at 0.9 V and a
10/20 um gate about 34 kohm (scratch deck of the ``track`` bench), so CMOS flip
switches would open the hold loop there.

*Cause:* both devices sit below threshold at mid-rail with a 1.62 V gate drive, the
NMOS with body effect and the PMOS with a threshold near 1 V.

*Fix:* the flip switches, the CD clear and the output short are bootstrapped
(``lifsha_boot`` with its own switch and capacitor size). The bottom-plate switches
stay NMOS because vcmi sits between 0.15 V and 0.36 V. The CMFB refresh switches
stay transmission gates because they carry no signal current.

Input switch too weak
---------------------

The 15 um bootstrapped switch of the plan measured 92 ohm at ss_cold and 61 ohm at
ss_hot even at 26 um (``track``).

*Cause:* the threshold at ss_hot with the body at the input level.

*Fix:* a 30/0.15 um switch with a 0.59 pF bootstrap capacitor, 41 ohm at ss_cold and
53 ohm at ss_hot.

Power-down leakage of short PMOS devices
----------------------------------------

The bootstrap cells drew 2.1 uA and the bias 38 nA in power-down at ff_hot.

*Cause:* a pfet_01v8 of L = 0.15 um leaks about 50 nA per um with the supply across
it at ff_hot, against a few pA per um at L = 0.25 um.

*Fix:* every PMOS that holds off the supply in power-down is at least 0.25 um long.

vcmi diode shorted in power-down
--------------------------------

``pd`` read 22.7 uA at ff_hot.

*Cause:* the power-down clamp pulled vcmi to vss while the PMOS diode that sets vcmi
stayed connected to vdd, so it conducted with its full Vsg.

*Fix:* a PMOS in series with the diode cuts it off in power-down. vcmi is still
clamped low, so it recovers quickly after release. ``pd`` now reads 8 nA at ff_hot.

Mirrors of short PMOS devices
-----------------------------

The first amplifier drew 4.9 mA at typical, with stage 2 at three times its design
current (scratch operating-point deck).

*Cause:* the stage 1 load, stage 2 and feedforward PMOS were 0.15 um long and ran at
very different Vds, so drain-induced barrier lowering broke the mirror ratios.

*Fix:* these devices are 0.2 um long, and the cascode bias sets the load's Vsd near
that of stage 2 and the output stage.

Low phase margin with gmf = gm3
-------------------------------

The first amplifier showed 22 deg in ``pm`` with the loop broken at the outputs,
although the kick in hold decayed.

*Cause:* Cm2 feeds the first-stage output forward into stage 3 through the
capacitive divider it forms with the stage 2 node, and that feedthrough is only
partly cancelled by gmf = gm3. The output node's local loop through Cm1 and gmf then
has little net negative gain near its crossover. A three-node nodal model reproduced
15 to 20 deg.

*Fix:* gmf is about twice gm3 and Cm2 was raised, which gives 57 to 77 deg over the
four corners.

Cascode in triode at ff_hot
---------------------------

``pm`` at ff_hot reported a margin above 180 deg, with a return ratio whose phase rose
by 180 deg near 800 kHz.

*Cause:* the first-stage output common mode sits at vdd minus a PMOS Vsg, which moves
from 0.39 V at ss_cold to 1.09 V at ff_hot. At ff_hot the PMOS cascode had no Vsd
left, and the stage with its cross-coupled common-mode load no longer had a positive
differential output conductance.

*Fix:* the cascode bias diode was resized so that every stage 1 device keeps at least
85 mV above Vdsat at all four corners. The same rise of phase came back at ff_hot after
later resizing, with every device saturated and the kick in hold decaying. Since the
margin is the angle from -1, ``meas/margin.tcl`` now drops whole turns of phase, with
a test for that case.

Slewing at ss_cold
------------------

With Cm1 raised to 4 pF for noise, ``settle`` at ss_cold read 2.9 mV.

*Cause:* each side slewed at 12.5 V/us, because the tail current falls to 0.73 of
typical at ss_cold and the capacitor rises to cap high.

*Fix:* the tail and the folding branches carry 20% more current.

Noise over the limit
--------------------

``noise`` read 276 uV at tt and 321 uV at ff_hot on the first amplifier.

*Cause:* the folding current sinks ran at a higher gm than the input pair, and the
CMFB trim device carried 350 uA at 4.7 mS straight into the output node.

*Fix:* the output sink is split into a fixed, high-Vov share and a small CMFB trim,
Cm1 is 4 pF, the input pair runs near weak inversion, and C1 + CD is 10 + 4 units. The
row is still open at ff_hot, at 268 uV (see ``runs/attempts.rst``).

Bias core stuck at ss_cold
--------------------------

The constant-gm core settled at 0.17 uA at ss_cold.

*Cause:* the PMOS mirror needed 1.36 V of Vsg, and the start-up injector held vp and
vn together.

*Fix:* wider PMOS mirrors (20/1 um) and an injector that pulls vp to vss.

Skew between phases and their complements
-----------------------------------------

Plain inverters gave 0.15 to 0.2 ns between a phase and its complement.

*Cause:* the unequal rise and fall strength of the kit's inverters.

*Fix:* the complements come from the kit's clock inverters, which pair each strong
falling edge with a strong rising edge (0.07 ns at most).

Transient stalled by an inductor
--------------------------------

The stability transient of ``pm`` ran for over ten minutes under signoff but took
seconds in a plain ngspice run.

*Cause:* ngspice's hsa compatibility mode, which signoff sets, stalls the transient
with the 1 GH inductor that gave the CMFB node its operating point.

*Fix:* a noiseless 10 Gohm resistor does the same job.

Delay cell drawing current at ss_hot
------------------------------------

``pd`` read 1.17 uA at ss_hot, although it read 10 nA at ff_hot.

*Cause:* each dlygate4sd3_1 in the phase generator drew 0.39 uA at ss_hot in either
state, through its 0.42/0.5 um hvt PMOS. The same cell draws 0.1 nA at ff_hot, and
the other delay cells of the library draw about 10 pA at ss_hot, so this is a quirk of
the kit's ss model for that device size.

*Fix:* clkdlybuf4s50_1 sets the delays instead. ``pd`` reads 0.9 nA at ss_hot.

capture too close to the end of ph2
-----------------------------------

With one clkdlybuf4s50_1 between req and the hold gate, ``phases`` read 0.49 ns from
the fall of capture to the fall of ph2 at ff_hot, against at least 0.5 ns.

*Cause:* capture falls one gate after req, and that single cell was the only delay
on the path to ph2. A second cell in series would also have delayed the fall of the
request at the hold edge, where it must arrive well ahead of ph1late so that ph2
rises as before.

*Fix:* the hold gate takes the AND of req and a copy delayed by clkdlybuf4s50_1 and
clkdlybuf4s25_1. It falls with req and rises only after both cells, so the lead is
0.73 ns at ff_hot and ph2 rises within 5 ps of its former time at every corner.

Next stage's sampling switch
----------------------------

In ``capture`` at ss_hot, a lifsha_boot sampling switch of 2 um with a 5 um bootstrap
capacitor left the captured value 7.2 mV short of the output. At 4 um with a 7 um
capacitor it read 0.39 mV, most of it a step at the switch's opening that grew with
the signal.

*Cause:* the small capacitor shared its charge with the gate and left too little
drive at 1.62 V, so the 1 pF had not charged by the end of the hold. The wider switch
injects more charge, and the part of it that follows the input does not cancel
between the sides.

*Fix:* a 2 um switch with a 10 um bootstrap capacitor, 0.24 mV at ss_hot and
0.30 mV at ff_hot.
