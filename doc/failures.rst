Design failures
===============

Each failure below was met while the design was brought up. Every figure comes from a
``signoff sim`` run of the named bench on the schematic, or from a scratch deck run the
same way where the text says so. The last four, met in the noise step on working trees
between 8a094a0 and 8332826, were run on the extracted amplifier unless the text says
schematic.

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
clkdlybuf4s25_1. It falls with req and rises only after both cells, so capture now falls
0.73 ns ahead of ph2 at ff_hot, and ph2 rises within 5 ps of its former time at every corner.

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

Detuned local loads cost the loop gain
--------------------------------------

With the cross-coupled devices of the stage 1 and stage 2 common-mode loads cut to
0.85 of their diodes, ``pm`` at tt read a loop gain of 60.5 dB at 1 Hz against 85.7 dB
before, with 100 uS at o1 and 632 uS at o2 (schematic).

*Cause:* the differential conductance of such a load is 0.15 of the diode's gm. At
stage 2 the diodes must carry a gm of twice gm2 to hold the common-mode gain under
0.5, so the stage's differential gain fell to about 4.

*Fix:* each local load senses the common mode through a pair of res_high_po
resistors (60 kohm on o1, 20 kohm on o2) whose centre drives the load devices. The
differential conductance is then 1/R plus the output conductances, positive whatever
the device mismatch, and the loop gain is 70 dB at tt on the extracted amplifier.

Phase margin read at the inputs
-------------------------------

Broken at the amplifier inputs, ``pm`` read 48.8 deg at ff_hot on the first cut
(schematic, no wire loads), with the unity-gain frequency at 42.7 MHz at ss_cold and
85.5 MHz at ff_hot.

*Cause:* the input pair sat in weak inversion, so gm1 followed the tail current,
which the constant-gm bias lets fall to 0.67 of typical at ss_cold and rise to 1.55
at ff_hot. The non-dominant poles hardly move over the corners.

*Fix:* a 40/0.3 um input pair in moderate inversion, Cm1 of 15 units, Cm2 of 5 units,
gm3 at 1.7 mS and the PMOS family widened so that gmf is 5.3 mS at about the
same current. The worse of the two breaks reads 60.1 deg at ff_hot on the extracted
amplifier.

CMFB reference off by 94 mV
---------------------------

The first replica reference, a tenth-scale copy of the output stage with its trim as
a diode, left the trim voltage 94 mV above the one the output stage needed at tt
(``pm``, cmfb_offset_mv, schematic).

*Cause:* the tenth-scale copies of the 0.2 um NMOS were 2.2 and 0.9 um wide, where the
narrow-channel shift of the threshold matters, and the copy of gm3's device runs in
weak inversion, so its current was 11% low at tt and 25% low at ss_cold. The trim's
share of the sink was the small difference of large currents, which magnified it.

*Fix:* the trim carries the whole output sink, the replica is a fifth-scale copy
drawn finger for finger with the same finger widths as the devices it copies, and
the diode's width centres the held common mode over the corners. That left 16.9 mV
at ff_hot on the extracted amplifier, and a trim of 20 um instead of 14 um, with more
gain in the common-mode loop, brought it to 12.8 mV.

Refresh switches dead at ss_cold
--------------------------------

``func`` at ss_cold read a held common mode 40 mV off vcm, and the common mode took
about 25% of its error off each clock (schematic).

*Cause:* every CMFB refresh switch passes a level near 0.9 V, where a 2/4 um
transmission gate is close to off at 1.62 V and -20 C.

*Fix:* the refresh gates are 8/16 um, and the refresh capacitor is twice the sense
capacitor, so half of an error goes each clock.

Stability bench railed by mismatch
----------------------------------

With the conductance row run over 20 mismatch samples, 16 of the ``pm`` runs failed
with a return ratio that never crossed 1.

*Cause:* the summing nodes of the hold network rested at vcmi through 1e13 ohm, so
the amplifier was open loop at DC and its offset railed the outputs before the .ac.

*Fix:* a noiseless differential servo from the outputs sets the summing nodes at DC
through the same 1e13 ohm. It is far below 1 Hz, and all 20 samples run.

Settling overshoot after extraction
-----------------------------------

With Cm1 of 18 units, ``settle`` read 0.444 mV at ss_cold on the extracted amplifier
against 0.100 mV on the schematic, the output passing its final value by 0.77 mV at
35 ns.

*Cause:* at ss_cold each side slews with 82 uA into Cm1, and the extracted wiring
adds about 100 fF across each Cm1. The recovery from slewing overshoots and decays
with a 5 ns time constant, so the 40 ns point sat on the overshoot.

*Fix:* Cm1 of 15 units, with the PMOS family widened to keep the phase margin at
ff_hot. ``settle`` reads 0.103 mV at ss_cold on the extracted amplifier.

Active power over 4 mW
----------------------

``power`` read 4.08 mW at tt once the replica reference was added (schematic).

*Cause:* the fifth-scale replica draws about 95 uA, on top of an amplifier that was
already at 3.8 mW.

*Fix:* stage 2 runs at 243 uA instead of 287 uA, with its load scaled to match
(3.89 mW on the schematic).

Mirrors drawn with unequal fingers
----------------------------------

The first whole run on the extracted amplifier read 4.18 mW at tt, against 3.95 mW
for the same sizes on the schematic.

*Cause:* the output PMOS was drawn in 4 um fingers and its mirror reference, the
stage 1 load, in 6 um fingers. In the kit's models the narrower fingers conduct more at
the same gate voltage, so the output stage drew 541 uA a side instead of 483 uA.

*Fix:* every PMOS of the mirror family (stage 1 load, stage 2, output stage and the
CMFB replica) is drawn in 3.6 um fingers, and stage 2 was cut to 215 uA. ``power``
reads 3.94 mW at tt on the extracted amplifier.

Bias flag high while the core is dead
-------------------------------------

With lifsha_ctrl in the wake bench, bias_ok rose within 1 ns of the pd release at
ss_cold, fell 65 ns later and rose again at 115 ns, when the core started. In a 10 us
supply ramp with pd low it read high for about 1 us at 0.9 to 1.1 V with no core
current at all (``startup`` with the flag written out, at ss_cold, tt and ff_hot). The
logic counted one hold edge in the first pulse, and could have counted to ready during
the ramp.

*Cause:* the flag was decoded from kick, the start-up leg's detector. kick is clamped
low in power-down, so it reads "running" until its 0.5 uA pull-up recharges it, and at
low supply the pull-up and the flag's inverter are both below threshold.

*Fix:* the flag now compares a 1:1 copy of the core current with a 150 kohm
res_high_po, gated by pd. It rises only with the core conducting, at 40 to 60% of its
final current. ``startup`` fails if bias_ok is high while the core draws under a fifth
of its final current, in the ramp and after release. The flag costs 10 uA at tt.

Noise bench naming removed devices
----------------------------------

The first clean-clone run after the bias flag change printed no noise figure at any
corner: ``noise`` sums the bias devices' noise by name, and four of the names it used
belonged to the old flag.

*Cause:* the per-block sums in ``benches/noise.sp`` list devices by hand, and the flag's
devices were renamed without them.

*Fix:* the bias sums name the new flag's devices and its resistor. ``noise`` at ff_hot
reads 259.3 uV again (``signoff sim``), with the bias contributing 1.1 uV.

The model bench passed an ngspice error
---------------------------------------

In the same run the ``model`` bench read its noise from the broken noise deck and went
on, although ngspice printed "Error: RHS ... invalid" five times.

*Cause:* the bench scans ngspice's log with the pattern ``^\s*error\b``, and in Tcl's
regular expressions ``\b`` is a backspace, not a word boundary, so the scan never hit.

*Fix:* the pattern ends in ``\y``, Tcl's word boundary. The noise figures that the
model took at that run were the right ones, because the errors lay in the per-block
sums after the totals.

The sfdr record read the simulator's step at the sampling edge
--------------------------------------------------------------

``sfdr`` read 89.4 dB at tt with no harmonic standing out: its error was spread over
every bin near -90 dBc, and was larger where the input slope is steep.

*Cause:* the time step through the falling clock edge, where ph1e opens the
bottom-plate switches, was chosen afresh in every cycle by the truncation-error
control, so each hold was sampled through a different discretisation of the edge. At
reltol 1e-3 that moved the sampled charge by tens of microvolts from hold to hold.
Tightening reltol to 1e-4 (101 dB, 2.5 times the CPU time) or trtol to 1 (100 dB)
only shrank it, and a larger maximum step made it worse (81 dB at 2 ns).

*Fix:* the deck places breakpoints every 50 ps from the clock edge until ph1e is low
at every corner, at the same places in each cycle. At reltol 1e-3 the record then
reads 102 to 106 dB at tt, and its largest bin is the third harmonic. The run takes
about 30% longer.

The CMFB replica's finger width moved the held common mode with the corner
--------------------------------------------------------------------------

When the replica's devices were moved into the output stage's rows, with xrt drawn as
two 2.55 um fingers, the common-mode offset that ``pm`` estimates (cmfb_offset_mv) read
1.8 mV at ss_cold and 18.4 mV at ff_hot on the extracted amplifier, a spread of 16.6 mV
against 7.8 mV before, and ``func`` read a held common mode 15.2 mV below vcm at ss_cold.

*Cause:* xrt sets vref at a fifth of the trim's current and must track the trim xm10 over
the corners; a narrow finger has its own threshold and mobility shifts in the kit's
models, so two 2.55 um fingers against xm10's two 10 um fingers tracked poorly. One
5.1 um finger read 14.5 and 27.3 mV, a spread of 12.8 mV.

*Fix:* xm10 is drawn as four 5 um fingers and xrt as one finger of about the same
width, beside xm10. The offset then reads 6.6 to 8.8 mV over the four corners at
4.45 um. With the final sinks the width is 4.5 um, which centres the held common mode:
``func`` reads 8.8, 7.6, 8.1 and 4.1 mV at ss_cold, tt, ss_hot and ff_hot.

The fold node outruns the sink's Vdsat from cold to hot
-------------------------------------------------------

With the folding sinks at 40/2 um, no length of the cascode gate diode xdbnc gave both
the sink at ss_cold and the cascode at ss_hot 0.1 V above their Vdsat: 0.42/1.9 um left
0.106 V and 0.079 V, 0.42/2.1 um 0.131 V and 0.044 V (``noise`` on the schematic,
headroom lines).

*Cause:* the fold node is the diode's Vgs less the cascode's, and the diode's overdrive
at the bias current rises with temperature faster than the sink needs: the fold node
rises about 0.2 V from ss_cold to ss_hot, the sink's Vdsat about 0.11 V.

*Fix:* sinks at W/L 24 or 25, whose lower Vdsat leaves the window open: with xdbnc at
0.42/1.75 um, 50/2 um sinks had 0.110 V at ss_cold and their cascode 0.113 V at ss_hot,
and the final 30/1.25 um sinks have 0.106 V and 0.116 V (schematic, 8332826).

Long sinks held the wake-up's common mode back
----------------------------------------------

With the folding sinks at 50/2 um (commit 1880d4e), ``wake`` read the common mode at
the first hold that ready marks 22.6 mV from vcm at ss_hot (release phase 2), against
10.0 mV in the CI run at 466cdd3 and the 15 mV limit; the wake-up time itself was
unchanged.

*Cause:* the sinks' gates, 200 um² in all, hang on ibn, which power-down clamps to vss
and which the bias charges with 10 uA after the release: about 100 ns at ss_hot (a
``wake`` deck copy with ibn, ibnc, o1p and the fold node written out), where the
25/0.5 um sinks had 25 um² of gate. Until ibn is up the sinks are off, o1 sits at vdd,
the output stage is off and the common-mode loop starts a clock late. A bias output
mirror twice as wide into ibn met the row (6.8 mV), but ``startup`` reads that output
as the bias's 10 uA and failed.

*Fix:* shorter sinks with a quarter of the gate: 30/1.25 um in all, 75 um². ``wake``
reads 5.9 mV at worst over the corners. The noise cost is about 1.5 uV at ff_hot.

A narrow mirror diode moved the sinks' current
----------------------------------------------

30/1.25 um sinks mirrored from a 1.44/1.25 um diode drew 3.44 mW at tt on the extracted
amplifier with 3.75 um fingers and 3.83 mW with 7.5 um fingers, against 3.76 mW for the
schematic's single 30 um device.

*Cause:* the diode and the sink fingers fall in different width bins of the kit's
models, so the mirror ratio is not the width ratio, and it moves with the finger
width the layout chooses.

*Fix:* the sinks are 24 fingers of 1.25/1.25 um each, and the diode is one such finger,
in the schematic as in the layout (m=24), so the ratio is 24 at every corner: 231 uA at
tt, 3.76 mW.

The notes below were met while the sampler and the bootstrapped switches were drawn,
on working trees between 6abdc09 and a51c86f. Their figures come from the boot and
ratio benches on the extracted cells, from scratch copies of the boot bench, and from
``signoff run`` of the two new configurations, as each note says.

Drawn flip and clear switches lost their boost
----------------------------------------------

Drawn with the bootstrap capacitors of the schematic (12 um a side for the flip switch,
7 um for the clear and short), the extracted flip switch read 117 ohm at ss_cold and
149 ohm at ss_hot over 0.55 to 1.25 V, against 99 and 129 ohm for its schematic, and
the clear read 2.6 kohm at 0.9 V and ss_cold against 0.66 kohm (a scratch copy of
the boot bench on each cell).

*Cause:* the driver is the same in every switch size, and its drawn wiring adds about
10 fF to the boosted gate. Against a small Cboot that divides the boost, and the clear
switch, which already ran near its threshold, was hit hardest: its gate wiring was
9.5% of its Cboot.

*Fix:* Cboot of 14 um a side for the flip switch and 9 um for the clear and short.
The boot bench reads 124.8 ohm for the flip switch and 788 ohm for the clear at
ss_hot over 0.65 to 1.15 V, and lifsha_boot.toml now holds both to a row.

Bootstrap capacitor shorted in the first drawing
------------------------------------------------

The first extraction of the drawn switch found no Cboot, and its top and bottom nets
were one net.

*Cause:* the kit's MIM generator centres the plate together with its contact column,
so the plate sits 0.73 um left of the cell's origin, and the via meant for the bottom
plate's strap landed on the top plate.

*Fix:* the plate is placed by that offset, and other third metal is kept 1.34 um from
it.

Input switch over its limit in the first drawing
------------------------------------------------

The first drawn input switch read 61.8 ohm at ss_hot, over the 60 ohm of boot_ron.

*Cause:* 3 um fingers read about 9% more on-resistance in the kit's models than one
30 um device, and the drawn gate wiring added about 5 ohm more.

*Fix:* six 5 um fingers, a smaller n-well and a shorter top-plate strap, 57.0 ohm at
ss_hot in ``track`` on the extracted cells.

MIM spacing and off-grid vias in the sampler
--------------------------------------------

Magic's rules flagged capm.11 in the first array, and the first LVS of the sampler
failed on the mirrored right-hand transistor blocks (xbpn's gate and drain, the right
PMOS clamps' well and sources).

*Cause:* with a 1.0 um gap between plate columns each plate stood 1.2 um from its
neighbour's bottom plate, under the 1.34 um rule. The mirrored blocks put via centres
off the 5 nm grid, where a second via shrank to 0.275 um and Magic wrote no cut into
the GDS.

*Fix:* a 1.4 um column gap, and via centres snapped to the grid before the cut is
sized.

Hold-state servo too weak at ff_hot
-----------------------------------

With the summing nodes tied to vcmi through 1 Gohm, as first planned, their common mode
sat 9.0 mV from vcmi at ff_hot (``noise`` on the schematic sampler), and 15 of 20
mismatch samples of ``pm`` at ff_hot failed the first form of the check, which held
each summing node to 10 mV.

*Cause:* the junction leakage of the switches on the summing nodes at 85 C, about
9 pA, drops 9 mV across 1 Gohm. In a mismatch sample the servo also moves the two
nodes apart by the amplifier's offset, on purpose.

*Fix:* 300 Mohm (a pole near 180 Hz, below the lowest frequency that pm and noise
read), which leaves 2.7 mV at ff_hot and moved the noise total by 0.01 uV, and the
check holds the nodes' common mode to vcmi.

Model bench stopped on the drawn sampler's inner nets
-----------------------------------------------------

The first clean-clone run of ``.ci/run`` with the sampler drawn (at 9832248) gave no
value for model_agreement and model_sfdr_long: the model bench's noise deck found no
operating point ("singular matrix: check node xhold.xsampler.xflipdp.bottom"), and both
planted faults on model_sfdr_long were judged as catching nothing. Every other row was
met.

*Cause:* ``benches/hold_net.inc`` names the bootstrap plates of the flip switches as in
the schematic, ``xsampler.xflipap.top``. signoff writes that name as the flat extraction
names the net, ``xsampler.xflipap_top``, in the decks it runs, but the model bench
writes its own decks, and there the name made a new, floating node. The sampler was
drawn after the model bench had last run, and the boot and ratio benches, which were run
while drawing, name no inner net.

*Fix:* the model bench writes a path that enters a flat cell as the extraction names it
(``bench::flatNames`` in ``model/bench.tcl``, with its tests in
``tests/meas/bench.test``); its noise deck then reads 189.8 uV at tt, as the noise
bench does.

Comparator kickback in the MDAC's sample
----------------------------------------

The first run of the MDAC alone with the transistor comparators read a residue error
of 5.41 mV at tt (``mdac``), against 0.29 mV with a behavioural stand-in for the
sub-ADC, and the errors grew with the input (5.3 mV at full scale, 1.5 mV near the
thresholds).

*Cause:* the comparators fired on capture's fall, one gate before the summing-node
switches opened, and their evaluation pulled the input differentially by about 3 mV
for 0.3 ns while the sample was taken.

*Fix:* the comparators fire a gate after the summing nodes open (eval is a nor2_4 on
ce), so that their kickback reaches only the bottom plates, whose charge no longer
counts. The SHA's output stays held at least 0.5 ns after capture falls. The residue
error came to 0.30 mV.

Comparators that lost the input
-------------------------------

In the MDAC the levels 10 mV from a threshold were decided against the threshold at
several corners, all four of them at tt once the stair began from the operating
point (``mdac``), while the comparators alone put their thresholds within 2.2 mV of
plus and minus Vref/4 (``comp``).

*Cause:* with an 8 um tail both input drains fell to ground within 0.3 ns, before the
2 um latch had regenerated. The difference that the input pairs had built was gone by
then, and the coupling between the cross-coupled devices and the loads on the latch
nodes chose the outcome. The input switches opening during the decision added a few
mV more.

*Fix:* a 2 um tail and a 4 um latch, so that the latch regenerates while the drains
still differ, and the input switches open a clock delay buffer after ce, when the
decision is made. The decision takes 0.78 ns at ss_cold in ``comp`` (0.59 ns before),
and every level of the MDAC-alone stair is decided as the ideal thresholds would
decide it at every corner.

Gap shorter than planned
------------------------

The bottom-plate short between the amplify phase and the SHA's next hold lasted
0.57 ns at tt and 0.50 ns at ff_hot (timing probes on ``mdac``), of which the
bootstrapped shorts need about 0.3 ns to close.

*Cause:* the gap was a nor4_1 of the clock, the delayed amplify phase, capture and
pd. Its four series PMOS rose about 1 ns late into the load of two switch drivers and
three gates, and a clock delay buffer held its start back further.

*Fix:* an or4_2 and an inv_4, with a buf_1 for the flip switches' turn-off. The gap
now runs from 1.3 ns after the clock falls to 0.2 ns after capture rises, 1.2 ns at tt,
1.8 ns at ss_cold and 1.0 ns at ff_hot.

Residue read in the next stage's feedthrough
--------------------------------------------

The first front-end runs read the residue as rescapture fell, and the errors carried a
term that changed with the residue, up to 0.25 mV (``frontend`` at tt).

*Cause:* rescapture's falling edge couples through the next stage's own switch driver
into the MDAC's outputs, about 0.4 mV differential at full scale, before that switch
has opened. It is the next stage's sampling error, not the MDAC's.

*Fix:* the residue is read 0.5 ns before rescapture falls, where the output has
settled and the next stage's clock has not yet moved it.

Sub-ADC hysteresis and tap sag
------------------------------

The comparators' first cut showed 12 mV of hysteresis (``comp``), and with 0.46 pF on
each ladder tap the thresholds read 10% narrower than plus and minus Vref/4.

*Cause:* the SR latch's gates loaded the two StrongARM outputs by an amount that
depended on the last decision, and the taps sagged 18 mV when both comparators
evaluated.

*Fix:* a buf_1 between each StrongARM output and the SR latch, and 2 pF on each tap,
which leaves 5 mV of sag that recovers long before the next decision and about 1.5 mV
between the taps.
