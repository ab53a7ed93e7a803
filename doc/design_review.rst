Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand and with small
numerical models. A second review of the plan, also by reading alone, added R1 to R4.
Each row gives the failing case, its severity, what we did about it and the run that
covers it now. Figures in the fix column come from runs of the named bench on the
schematic. Where that run is missing, the row says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Sized by nested Miller rules with gmf = gm1, the hold loop has closed-loop poles
       at +80 +/- j146 MHz and oscillates.
     - blocks
     - Sized from the RNMC transfer function, gmf taken from the other half's
       first-stage output as the output PMOS. Simulation then showed that gmf = gm3
       leaves only 22 deg once the loop is broken at the outputs, so gmf is about
       2 gm3 (see ``failures.rst``).
     - ``pm`` at every corner (phase_margin); the planted fault
       ``tests/faults/gmf_same_half.patch`` must fail phase_margin.
   * - DR2
     - A Bode reading at the first 0 dB crossing passes a loop whose open loop has
       right-half-plane poles.
     - blocks verification
     - ``pm`` kicks the closed hold loop first and requires the kick to die away,
       then takes the worst margin over every crossing and reports a negative margin
       when the kick test fails.
     - ``tests/meas/margin.test`` (two crossings, unstable loop, both orders);
       ``pm``.
   * - DR3
     - For common mode the cross-connected Cm1 and gmf act as same-half elements, and
       with a stage 2 common-mode gain of 1 the common-mode loop has right-half-plane
       poles that the CMFB loop alone never shows.
     - blocks
     - Resistor-sensed local common-mode loads on stages 1 and 2 (see DR12), gmf
       about 3.2 gm3, the common-mode loop broken at the output stage drains so that
       the CMFB, Cm1 and the feedback network all count.
     - ``pm`` (cm_phase_margin at every corner, common-mode kick).
   * - DR4
     - The noise budget counted kT/C without beta and only stage 1, so the real total
       was near 290 uV at 85 C.
     - blocks
     - ``noise`` integrates the hold-state .noise of all three stages, prints each
       stage's share and adds 2kT/(beta(C1 + CD)), as an estimate. C1 + CD was raised
       to 10 + 4 units. Cm1 is 3.0 pF since the rework for FC3.
     - ``noise`` at every corner. Still over the limit at ff_hot (pending, DR14).
   * - DR5
     - Clamping the CMFB control node with its capacitors attached leaves them far
       from their operating charge, and the common mode needs about 8 clocks after
       release.
     - blocks
     - The CMFB senses through 0.1 pF and refreshes with 0.2 pF every clock, so about
       half of a wrong charge goes each clock. ready counts six hold edges from the
       later of the release and the bias flag, and by then the output common mode is
       within 15 mV of vcm at every corner, so no one-shot preset is built.
     - ``wake`` at every corner (wake_up, and wake_common_mode at the first hold that
       ready marks).
   * - DR6
     - An NMOS switch passing 0.9 V with a 1.62 V gate at ss_cold is off, so CD is
       never cleared and the gain is near 1.
     - blocks
     - Transmission gates turned out dead at mid-rail too (97 kohm at 0.9 V for 10 um
       at ss_cold), so every switch in the signal path at or above vcmi is
       bootstrapped. Only the CMFB refresh and power-down clamps are transmission
       gates.
     - ``func`` at every corner (function); ``track``.
   * - DR7
     - With the sampling state forced in power-down the bootstrap gate floats and
       leaks away, and the transmit burst passes the pad.
     - costs margin
     - In power-down every bootstrap cell is held in precharge (switch gate at vss,
       capacitor across the supply), and the plates are clamped to vcm.
     - ``wake`` at ff_hot, ``pd``.
   * - DR8
     - With pd low through a supply ramp the flops may power up with ready high.
     - minor
     - bias_ok from lifsha_bias holds lifsha_ctrl in reset with pd. Decoded first from
       the start-up detector, the flag read "running" at 0.9 to 1.1 V of a ramp with
       the core dead (``failures.rst``); it now copies the core current into a
       resistor.
     - ``startup`` at every corner (bias_ok against the core current, in the ramp and
       after release); the logic bench's ramp case and the reset test (logic_bench,
       logic_reset, on the RTL and the reset test also on the gates).
   * - DR9
     - Each side of a folded cascode slews with half the tail current, and the
       current falls to 0.63 of typical at ss_cold, so slewing alone takes 14 ns.
     - costs margin
     - Tail 240 uA at typical (0.73 of it at ss_cold with this bias), slewing counted
       per side.
     - ``settle`` at ss_cold and ss_hot, settle_mismatch at typical.
   * - DR10
     - The CI time of the long records and the mismatch run comes near the limit.
     - costs margin
     - Warm-up of 8 holds, power over 10 cycles after 2, the fault on the short
       ``pm`` bench, and ``make test`` prints each bench's CPU time.
     - The CI log.
   * - DR11
     - The MIM units did not add up, and the CMFB and flip network add to the load.
     - minor
     - Units are counted from the netlists (README), and the CMFB capacitors and the
       flip network load the outputs in ``pm``, ``noise`` and ``settle``.
     - ``pm`` and ``settle`` at the ss corners (cap high).
   * - R1
     - With pd synchronised before the bias starts, a release just after a clock edge
       can push the first settled sample past 1 us.
     - blocks
     - The bias starts directly from pd; only the phases follow the clock. The wake
       bench releases pd at 0, 25, 50 and 75 ns into the clock period with a
       full-scale dc input and reports the latest: settled by 415 ns and marked by ready
       at 715 ns, at ss_cold and ss_hot.
     - ``wake`` at every corner (wake_up); ``tests/meas/scripts.test`` wake-2 for the
       latest of several releases.
   * - R2
     - A bias that never starts after the supply ramp passes the start-up row, because
       its final current is the leakage it never left.
     - blocks
     - ``startup`` ramps from fully discharged nodes and fails unless the final current
       of both cases lies between 0.4 and 1.6 times the designed 10 uA.
     - ``startup`` at every corner (bias_start).
   * - R3
     - Nothing checks that ready marks a settled sample, early or late.
     - blocks
     - The wake bench runs lifsha_ctrl as transistors, measures wake_ns to the first
       hold that ready marks, and fails on any marked hold outside 0.5 mV of the
       settled value or a ready that falls again.
     - ``wake`` at every corner (wake_up); ``tests/meas/scripts.test`` for a mark on
       an unsettled hold, no mark and a mark that falls; the logic bench and its
       planted fault ``tests/faults/ready_short.patch`` for the count.
   * - R4
     - The outputs are shorted at the clock edge on which the next stage samples.
     - blocks
     - lifsha_phases gives the next stage capture, which falls three gates after the
       rising clock edge. Only the fall of ph2 is delayed, through the AND of the
       request and its delayed copy, so ph2 rises within 5 ps of its former time. The
       output short stays on ph1, which rises after ph2 falls. capture leads the fall
       of ph2 by 0.73 ns and that of ph1 by 2.1 ns at ff_hot.
     - ``phases`` at every corner (capture_lead); ``capture`` at every corner
       (capture_error), the whole SHA into a bootstrapped switch and 1 pF cleared to
       vcm, 0.30 mV at ff_hot.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms from a clean-clone CI run, with
three scratch runs on the schematic: the amplifier's forward gain, its
transconductance with the outputs held, and the hold loop broken at the amplifier
inputs. FC1 to FC4 come from that reading. DR12 to DR16 come from a review of the
changed plan by one reviewer who had no part in it. Figures in the fix column come
from ``signoff run signoff/lifsha.toml`` on the extracted amplifier unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - The differential phase margin was read with the loop broken at the outputs,
       where the local loop through Cm1 also passes. Broken at the amplifier inputs the
       first cut had 48.8 deg at ff_hot.
     - blocks
     - ``pm`` breaks the loop at the amplifier inputs and at the outputs, both by
       double injection, and dm_pm_deg is the worse. The compensation was reworked
       (FC3): the worse break reads 63.8 deg at ss_hot in the CI run at 8332826.
     - ``pm`` at every corner (phase_margin), and on the drawn core alone in
       ``signoff/lifsha_amp.toml`` (amp_phase_margin); ``tests/meas/scripts.test``
       pm-1 and pm-2 for the worse break in both orders.
   * - FC2
     - The held common mode sat 28 mV low at ff_hot and 40 to 66 mV high at ss_cold,
       because the sense capacitors faced four times their size of trim gate and the
       reference was a diode that did not follow the output stage.
     - blocks
     - The trim carries the whole output sink through a small gate, the refresh
       capacitor is twice the sense capacitor, and the reference is a fifth-scale
       replica of an output stage half whose gates sit on the sensed common modes of
       stages 1 and 2, drawn finger for finger. The refresh gates are 8/16 um, because
       2/4 um gates are nearly off at mid-rail at ss_cold.
     - ``func`` at every corner (output_cm): 8.8 mV worst in the CI run at 8332826.
   * - FC3
     - Settling at the ss corners was slew-bound with 0.2 ns left, and the unity-gain
       frequency spread 2x over the corners, so the slow corners' settling and the fast
       corners' margin pulled against each other.
     - blocks
     - The input pair runs in moderate inversion (40/0.3 um). The spread narrows only a
       little (1.9x), because the tail current itself follows the constant-gm bias,
       but Cm1 falls to 3.0 pF for the same bandwidth, so each side slews faster on the
       same tail. Cm2 is 1 pF and gmf is 3.2 gm3.
     - ``settle`` at every corner and over 20 mismatch samples: 0.154 mV worst in the
       CI run at 8332826.
   * - FC4
     - ``benches/hold_net.inc`` copied the sampler's sizes by hand.
     - minor
     - The hold network instantiates lifsha_sampler and lifsha_boot themselves, with a
       DC source across each conducting bootstrap capacitor.
     - ``pm`` and ``noise`` run on the cells.
   * - DR12
     - Local loads that cancel a diode against an equal cross-coupled device can turn
       a stage's differential conductance negative with 1 to 2% mismatch.
     - blocks
     - The plan sized the cross-coupled devices at 0.85 of their diodes. Tried on the
       schematic, that dropped the loop gain at tt from 85.7 to 60.5 dB, because the
       stage 2 diodes need a gm of twice gm2. Each local load instead senses its common mode through
       a pair of res_high_po resistors, so the differential conductance is 1/R and
       positive whatever the mismatch. This departs from the plan and was not put to a
       separate reviewer.
     - ``pm`` prints the conductances of o1 and o2 (load_conductance at every corner,
       load_conductance_mismatch over 20 samples): 17.9 uS at least in the CI run at
       8332826.
   * - DR13
     - Delaying ph2 as a whole for capture would also delay the hold edge at the ss
       corners.
     - blocks
     - Only the fall of ph2 waits for a delayed copy of the request, see R4.
     - ``phases`` (capture_lead), ``settle`` with the final phase generator.
   * - DR14
     - A larger C1 + CD buys almost no noise, and a larger Cm1 costs slewing at the ss
       corners.
     - costs margin
     - C1 + CD stays at 10 + 4 units. The noise row was met later by the folding
       sinks' gm/Id (TR1), with its attempts in ``runs/attempts.rst``.
     - ``noise`` at every corner: 223.5 uV at ff_hot in the CI run at 8332826.
   * - DR15
     - A static polynomial and one tracking bandwidth cannot carry a weak bootstrap,
       whose error tau(Vin)·dVin/dt is in quadrature with the signal.
     - costs margin
     - The model takes an input-dependent tracking time constant from the input
       switch's on-resistance, simulated over the input range at each corner.
     - ``model_long`` at every corner (model_sfdr_long); the planted fault
       ``tests/faults/small_boot_cap.patch`` (a third of the bootstrap capacitor)
       must fail model_sfdr_long, and ``runs/faults.rst`` records what it does to the
       transistor sfdr row. It does not fail it, see TR5.
   * - DR16
     - The model's seeded noise over a 64-sample record puts its SFDR near 73 dB,
       against 84 dB for the noiseless transistor transient.
     - blocks
     - The 64-sample comparison runs the model with its noise off and says so; the
       4096-point records keep the noise. The 84 dB was the simulator's floor at the
       sampling edge; with the sfdr deck's breakpoints the transient reads 106.2 dB
       at tt, which makes the noiseless comparison matter more.
     - ``model`` at tt (model_agreement).

Review of the built design
--------------------------

The design with every part of the specification built was read as netlists, layout
table, model, logic and flow, and as waveforms and logs from a clean-clone CI run that
took 101 minutes and 530 CPU minutes on 8 cores. TR3 to TR5 are the findings that
concern CI time, the model and the planted faults. The revised plan was then read by
one reviewer who had no part in it, and TR-R4 and TR-R5 are the findings of that
reading that concern the same parts. TR1, TR2, TR7 and TR-R1 to TR-R3, on noise and
power, are covered by the noise step that follows them (``runs/noise_budget.rst``).
TR6, settling at a pipeline stage's feedback factor, belongs to the MDAC step after the
specification, and its row is in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - TR3
     - CI took 101 of its 120 minutes. The extracted amplifier has a device a finger
       (511 lines), the breakpoints through the sampling edge cost every sfdr run 19%,
       and the fault on model_sfdr_long reran the 28-minute transistor record.
     - blocks
     - The benches simulate the project's own extraction with parallel fingers
       merged (146 lines, ``runs/extraction.rst``), the breakpoints stay only in the
       model's record, the model bench is split into ``model`` at tt and
       ``model_long`` at every corner, the model's transistor record runs in four
       parts side by side, settle, pd and wake lost the spans that carried nothing,
       and make test prints each bench's CPU time and the whole run's.
     - The CI log; ``runs/ci_time.rst``, whose last clean-clone run took 26.7
       minutes and 156 CPU minutes.
   * - TR4
     - The model's gap was read on a record at reltol 1e-3, whose third harmonic
       moved by 3 dB with the placement of the breakpoints.
     - blocks
     - The record runs at reltol 1e-4 with the breakpoints. The model's tracking lag
       is fitted from input ramps at two slopes, and its static fit from a stair at
       the record's clock with the memory of the previous hold.
     - ``model`` at tt (model_agreement), 1.02 dB in the CI run at 466cdd3 and
       0.32 dB in the one at 8332826;
       ``runs/attempts.rst``, attempts 6 to 8.
   * - TR5
     - A third of the bootstrap capacitor still bootstraps well, so no model row
       falls below 64 dB.
     - blocks verification
     - The case stays as a listed miss. A second slip was added, the tail source
       drawn at the input pair's 40 um, which the stair fit carries to the model.
     - ``model_long`` under ``tests/faults/narrow_tail.patch``; ``runs/faults.rst``.
   * - TR-R4
     - A bypassed bootstrap in lifsha_boot would open the hold loop through the flip
       switches and stop the fits, and a crash is no catch.
     - blocks verification
     - Candidates in lifsha_boot's default sizes and in the amplifier were tried at
       ss_cold first, on the model before its lag fit. A switch width of 3 um stayed
       at 88.7 dB, a Cboot side of 7 um stopped the tracking fit, and the tail at
       40 um gave 45.1 dB with every fit complete, 50.8 dB with the lag fit.
     - ``runs/faults.rst``.
   * - TR-R5
     - Magic writes a merged device as M=N, which gives it one finger's mismatch.
     - minor
     - Each merged transistor keeps its finger width with mult beside m. Node
       capacitance equals Magic's per-finger netlist on o1, o2, the outputs, the
       drains and the inputs; over 20 samples at tt the offset sigma reads 4.80 mV
       against 4.28 mV, within what 20 samples resolve, and 12.9 mV with m alone.
     - settle (offset, settle_mismatch); ``runs/extraction.rst``.
   * - TR1
     - Noise read 259 uV at ff_hot on the extracted amplifier, against 250. The
       folding sinks gave 47% of the output noise power at tt; at ss_cold the sink
       had 0.088 V above its Vdsat and the folding cascode 0.216 V.
     - blocks
     - The sinks moved from 25/0.5 um (gm/Id 11) to 24 fingers of 1.25/1.25 um
       (gm/Id 6.4), in the volts the cascode gave up: xdbnc from 0.42/1.3 to
       0.42/1.75 um puts the sink 0.106 V and the cascode 0.166 V above their Vdsat
       at ss_cold, and the cascode 0.116 V at ss_hot, where the fold node rises
       faster than the sink's Vdsat. Their diode is one such finger, so the mirror
       holds over the corners. Longer sinks (50/2 um) read 1.5 uV less but held the
       wake-up's common mode back a clock, and a low-threshold cascode was not taken
       for 3 uV. Cm1 went from 3.0 to 3.4 pF. The sinks give 30% of the output noise
       power at tt against 47%; every source, cascode and gain device of the
       amplifier has 0.106 V or more above its Vdsat at every corner. The noise
       bench prints its ten largest devices, flicker and thermal apart, and the
       smallest margin (headroom_min_v), on the schematic.
     - noise at every corner, 191.0, 168.9, 204.8 and 223.5 uV at tt, ss_cold,
       ss_hot and ff_hot, extracted amplifier, CI run at 8332826;
       ``runs/noise_budget.rst``.
   * - TR2
     - Flicker was 27% of the output noise power at tt, 77 uV in each sink.
     - costs margin
     - The longer sinks carry 36 uV of flicker each, and the amplifier's flicker
       summed over its devices fell from 121 to 72 uV at tt. Four times the trim's
       area read 0.9 uV worse at ff_hot, its thermal noise rising with the length,
       and twice the length in the stage 2 loads and output NMOS 1.5 uV better; both
       were left.
     - noise; ``runs/noise_budget.rst``.
   * - TR7
     - Active power was 3.96 mW at tt, against 4.0.
     - costs margin
     - The sinks follow the bias current finger for finger at 24 to 1, 231 uA at tt
       against 246 uA, and the cascode branch and the PMOS mirrors of stages 2 and 3
       with them run about 13% lower.
     - power, 3.77 mW at tt, extracted amplifier, CI run at 8332826.
   * - TR-R1
     - Mirroring stages 2 and 3 frees no headroom at ff_hot, where noise failed.
     - blocks
     - Not mirrored; the sinks' gm/Id came first, judged on the four-corner device
       table.
     - ``runs/noise_budget.rst``.
   * - TR-R2
     - A change of polarity would turn the power-down clamps on.
     - blocks
     - No device changed polarity; every clamp is where it was, on the same nets.
     - pd, 0.018 uA at ff_hot; wake, 715 ns at ss_cold and ss_hot; CI run at
       8332826.
   * - TR-R3
     - A changed replica would move the held common mode.
     - costs margin
     - The replica keeps its devices and its output at vcm, and is drawn in the
       output stage's rows: xrp beside xm9 and xrn beside xm8, half at each end,
       and xrt beside xm10. Drawn first with xrt in two 2.55 um fingers, the
       estimate of the common-mode offset in pm spread 16.6 mV over the corners
       (7.8 mV before); with xm10 in 5 um fingers and xrt one 4.5 um finger it
       spreads 7.9 mV (``doc/failures.rst``).
     - output_cm, 8.8 mV at ss_cold; wake_common_mode, 5.9 mV at ff_hot; CI run at
       8332826.

Review of the finished SHA and of the plan beyond it
----------------------------------------------------

With every row of the specification met, the design was read again from a clean-clone
CI run at 6abdc09 (26.8 minutes and 155 CPU minutes on 8 cores). The open finding of
that step, a hold-loop kick at ff_hot with mismatch that did not come back
(``runs/extraction.rst``), was traced with scratch runs of the pm bench: SP1. The plan's
two steps beyond the specification were then read by one reviewer who had no part in
them. SP-R1 and SP-R4 are the findings of that reading that concern the drawn signal
path, and are covered by the step that drew it. SP-R1 also concerns the MDAC's
amplifier, and SP-R2, SP-R3 and SP-R5 belong to the MDAC step, which covers them with
TR6 in ``signoff/lifsha_mdac.toml``. Its figures come from the clean-clone CI run at
8e1d262, on the SHA's extracted signal path with the MDAC as schematics and its switches
as their extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SP1
     - The hold-state benches tied the summing nodes to their DC level through 1e13
       ohm, ten times weaker than the 1e-12 S that ngspice puts beside every
       junction. The summing nodes sat at 0.015 to 0.042 V instead of vcmi (0.15 to
       0.36 V), so pm and noise read the amplifier 0.1 to 0.3 V below its input
       common mode, and with mismatch at ff_hot the kick test read the transient's
       starting point as a loop that did not settle.
     - blocks verification
     - ``benches/hold_net.inc`` ties them through 300 Mohm, a pole near 180 Hz. 1 Gohm
       left their common mode 9.0 mV from vcmi at ff_hot, from the switches' junction
       leakage (``doc/failures.rst``). pm and noise print vcmi, sp and sn, and fail
       when the common mode of sp and sn is more than 10 mV from vcmi.
     - pm and noise at every corner: the summing nodes' common mode is 0.31, 0.18,
       1.28 and 1.49 mV from vcmi at tt, ss_cold, ss_hot and ff_hot, and 0.28 to 0.33
       mV over the 20 mismatch samples of pm at tt, CI run at 8db4723. pm over 20
       samples at ss_cold and ff_hot, outside CI at a51c86f: dm_pm_deg 61.7 to 71.4
       and 60.8 to 68.1 deg, every kick back within 0.6 mV (``runs/extraction.rst``).
   * - SP-R1
     - An extracted netlist takes no parameters, so an instance that passes sizes to
       a drawn cell stops the bench: capture.sp's next stage passed sizes to
       lifsha_boot, and the sampler's flip and clear switches were lifsha_boot with
       other sizes. The MDAC's amplifier would meet the same with Cm1 as a
       parameter.
     - blocks
     - Every switch size is a cell of its own name with literal sizes
       (lifsha_boot, lifsha_boot_flip, lifsha_boot_clear, each around the one driver
       lifsha_boot_drive), and capture.sp's next stage is a bench cell of its own,
       ``next_sample``. No instance passes parameters to a cell with a layout key, and
       lifsha_boot and lifsha_sampler are leaves of the cell list. The MDAC's
       amplifier, lifsha_amp_mdac, is written at build time from the SHA's amplifier
       netlist with Cm1 of 9 units (``scripts/amp_mdac.tcl``), so that the two share
       one core and the drawn lifsha_amp keeps its sizes and its LVS.
     - every bench of the five configurations runs in the CI run at 8e1d262. The
       model bench writes its own decks and first stopped on the sampler's flat
       netlist (``doc/failures.rst``).
   * - SP-R4
     - small_boot_cap.patch edited only the schematic. Once lifsha_boot is drawn,
       signoff simulates its extraction, and small_boot_cap_switch would read as not
       caught.
     - blocks verification
     - The patch edits the size table of ``layout/lifsha_boot.tcl`` with the
       schematic, and both of its entries build with ``make layout``. The drawn
       cells' own planted slips, ``boot_cap_drawn_small.patch`` and
       ``sampler_unit_small.patch``, build the same way.
     - the faults in the CI run at 8db4723 (``runs/faults.rst``).
   * - SP-R2
     - At the end of the MDAC's amplify phase its Cs and Cf bottom plates hold the
       previous sample on average. Connected to the SHA's outputs at the next hold,
       they would pull each output to about half the previous value, and a hold of
       -0.5 V after +0.5 V would start 0.76 V from its target, past 40 ns at ss_cold.
     - blocks
     - The amplify phase ends as the clock falls, 2.0 ns (tt) and 3.2 ns (ss_cold)
       before capture rises, and the next stage samples there. In the gap the Cs and the Cf bottom plates
       are shorted p to n and the MDAC's outputs are shorted, so that the SHA's next
       hold starts on a load at common mode.
     - sha_settle_loaded, settle's pattern with the MDAC as the SHA's load, at every
       corner: 0.175 mV at ss_cold, against 0.168 mV with the SHA's 1 pF load
       (settle). The bottom plates are shorted for 1.2 ns at tt, 1.8 ns at ss_cold
       and 1.0 ns at ff_hot.
   * - SP-R3
     - The residue error over mismatch included the amplifier's offset, about 10 mV
       sigma at the MDAC's output, ten times the 0.98 mV limit, although an offset is
       only an offset of the converter.
     - blocks verification
     - ``meas/residue.tcl`` removes each run's common offset before it judges the
       residue, and prints the offset apart. The offset stays in residue_range.
     - mdac_residue_error_mismatch over 20 samples at tt: 0.29 to 0.53 mV with common offsets of -24.9 to +31.9 mV;
       ``tests/meas/residue.test`` (10 mV of offset and 0.5 mV of gain error, both
       orders, the pins' own reference).
   * - SP-R5
     - The plan's MDAC noise estimate used the amplifier's noise at tt. At ff_hot,
       with the 1/(beta Cm1) scaling and the sampled term at cap low, it comes to about
       245 uV with Cm1 halved and 251 uV with 8 units.
     - costs margin
     - Cm1 of 9 units in lifsha_amp_mdac.
     - mdac_noise at every corner: 153 to 195 uV, the most at ff_hot.
   * - TR6
     - No bench showed settling at a pipeline stage's feedback factor, which is about
       0.46 for the MDAC against the SHA's 0.96.
     - costs margin
     - The MDAC's amplifier has Cm1 of 9 units for its own feedback factor, and its
       loop is read at that factor.
     - residue_error at every corner (0.08 to 0.24 mV, settled at the read point at ss_cold) and mdac_phase_margin
       (71.1 to 73.5 deg, the crossover 32 to 58 MHz).
