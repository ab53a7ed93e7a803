Attempts on unmet rows
======================

Each attempt names the change, the run and its figures. All figures come from
``signoff sim`` on the schematic (``scratch`` configurations with the benches and
corners of ``signoff/lifsha.toml``).

noise (at most 250 uV rms differential, estimate)
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1
     - first amplifier: Cm1 3 pF, Cm2 1.8 pF, CMFB trim carrying 350 uA, C1 + CD 5 + 2
       units
     - 275.7
     - 239.8
     - 287.0
     - 321.2
   * - 2
     - output sink split into a fixed high-Vov share and a small CMFB trim
     -
     -
     -
     - 302.8
   * - 3
     - Cm1 4 pF, Cm2 2.4 pF, input pair 150/0.3 um
     - 246.0
     - 215.8
     - 256.5
     - 285.0
   * - 4
     - C1 + CD 10 + 4 units, tail and folding branches +20%, Cm1 3.6 pF, cascode bias
       moved for headroom
     - 225.7
     - 200.8
     - 239.9
     - 260.0
   * - 5
     - Cm1 4 pF, CMFB trim 1 um long
     - 221.0
     -
     - 234.9
     - 254.9
   * - 6
     - output stage and stage 2 cut by 12 to 17% to bring active power from 4.27 mW
       back under 4.0 mW
     - 236.0
     -
     - 250.7
     - 277.4
   * - 7
     - Cm1 4.4 pF on top of attempt 6: phase margin 54.4 deg at ff_hot and settling
       0.44 mV at ss_cold, so it was dropped
     -
     -
     - 248.3
     - 274.5
   * - 8
     - attempt 6 with the trim share of the output sink moved back to about 110 uA and
       gm3 lowered to 1.9 mS for the ff_hot phase margin; this is the design as
       committed (``signoff run signoff/lifsha.toml``)
     - 229.5
     - 202.3
     - 243.8
     - 267.7

Attempt 5 met noise at three corners but drew 4.27 mW at tt. With attempt 8 the row
stays open at ff_hot only. What moves it: the folding current sinks carry a
third of the amplifier's noise power at ff_hot and cannot take more Vov at ss_cold,
where the first-stage output sits at 0.48 V. A first-stage common mode that follows an
NMOS threshold instead of a PMOS one would free that headroom.

The amplifier was reworked for the corners and then drawn, and these attempts follow
it. They come from ``signoff sim`` on the extracted amplifier unless the row says
schematic.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 9
     - resistor-sensed local loads, 40/0.3 um input pair, Cm1 3.4 pF, Cm2 1 pF,
       replica CMFB reference (schematic)
     - 254.4
     - 226.4
     - 268.7
     - 290.0
   * - 10
     - drawn core, Cm1 3.0 pF, PMOS mirrors widened; its PMOS fingers were narrower
       than the mirror reference's, so stage 3 drew 12% more than designed and the
       whole SHA 4.18 mW (``signoff run signoff/lifsha.toml``)
     - 217.6
     - 199.1
     - 230.4
     - 247.7
   * - 11
     - attempt 10 with the mirrors drawn finger for finger, stage 2 cut to 215 uA for
       power, gm3 raised for the hold-loop margin and a stronger CMFB trim; this is the
       design before the noise step
     - 225.1
     - 204.2
     - 239.3
     - 259.3
   * - 12
     - folding sinks 50/2 um at gm/Id 7 in the volts the cascode gave up (xdbnc
       0.42/1.75 um), PMOS cascode gate diode 2.5/1 um, Cm1 3.6 pF; every source and
       cascode 0.11 V or more above its Vdsat at every corner (``signoff sim`` at
       1880d4e); the wake-up's common mode then read 22.6 mV at ss_hot
     - 188.2
     - 165.8
     - 203.2
     - 222.0
   * - 13
     - sinks of 24 fingers of 1.25/1.25 um with their diode one such finger, Cm1
       3.4 pF; every source and cascode 0.106 V or more above its Vdsat
       (``runs/noise_budget.rst``); this is the design as committed (CI at 8332826)
     - 191.0
     - 168.9
     - 204.8
     - 223.5

Attempt 10 met the row at every corner, but only with 4.18 mW at tt, over the
locked 4.0 mW. Between attempts 10 and 11 the stronger trim adds about 5 uV at
ff_hot and the lower stage 2 and stage 3 currents the rest. Stage 1 carried most of
the noise. Its share falls with Cm1, which the settling at ss_cold bounds, and with
the folding sinks' gm, which the headroom at ss_cold bounds. The row stayed open until
attempt 12, which moved the cascode's spare volts at ss_cold to the sinks. Attempt 13
keeps that with a quarter of the sinks' gate, for the wake-up, and meets the row at
every corner with 3.76 mW at tt; the device table before and after is in
``runs/noise_budget.rst``.

Output common mode (at most 15 mV from vcm, project row)
--------------------------------------------------------

``func``, worst held common mode after the warm-up.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1
     - tenth-scale replica of the output stage with the trim as a diode; its
       estimate from ``pm`` (cmfb_offset_mv) was -94 mV at tt, so no transient was run
       (schematic)
     -
     -
     -
     -
   * - 2
     - trim carries the whole sink, fifth-scale replica, refresh capacitor twice the
       sense capacitor, refresh gates 8/16 um
     - 21.2
     - 34.9
     - 20.1
     - 17.7
   * - 3
     - replica drawn finger for finger and its diode set to centre the corners
       (``signoff run signoff/lifsha.toml``)
     - 7.7
     - 16.8
     - 15.3
     - 16.9
   * - 4
     - trim widened from 14 to 20 um, so the common-mode loop has more gain in hold
     - 4.8
     - 12.8
     - 10.0
     - 2.5

Attempt 4 meets the row. What is left at ss_cold is a dip on the first full-scale
hold after the warm-up, which the loop does not remove by 40 ns.

The noise step set a design target of 12 mV. With the new sinks and Cm1, and the
replica's devices drawn in the output stage's rows, the row resisted (``signoff sim``
on the extracted amplifier; ``doc/failures.rst`` has the cause).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 5
     - sinks 50/2 um, Cm1 3.6 pF, replica beside the output stage, xrt 4.7 um in two
       fingers
     -
     - 27.5
     -
     -
   * - 6
     - xrt 5.1 um in two fingers
     -
     - 15.2
     -
     - 10.2
   * - 7
     - xm10 in four 5 um fingers, xrt one finger of 4.45 um
     - 9.1
     - 12.6
     - 10.4
     - 9.8
   * - 8
     - xrt 4.65 um
     - 8.3
     - 7.0
     - 10.5
     - 10.1
   * - 9
     - xrt 4.57 um
     - 5.2
     - 8.5
     - 7.2
     - 6.0
   * - 10
     - sinks of 24 fingers of 1.25/1.25 um, Cm1 3.4 pF, xrt 4.5 um; this is the design
       as committed (CI at 8332826)
     - 7.6
     - 8.8
     - 8.1
     - 4.1

Design targets of the noise step
--------------------------------

The targets, on the extracted amplifier at every corner, were noise 230 uV, phase
margin 58 deg on the worse break, settle 0.2 mV, SFDR 80 dB, wake-up 800 ns, held
common mode 12 mV and active power 3.8 mW at tt. The common mode is above; the others
resisted as follows (``signoff sim`` on the extracted amplifier, at the worst corner).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - noise at ff_hot (uV)
     - settle at ss_cold (mV)
     - wake_common_mode (mV)
     - power at tt (mW)
   * - 1
     - sinks 50/2 um, Cm1 3.6 pF (1880d4e)
     - 222.0
     - 0.157
     - 22.6 at ss_hot
     - 3.76
   * - 2
     - sinks 36/1.5 um
     - 223.7
     -
     - 11.5 at ss_cold
     -
   * - 3
     - sinks 30/1.25 um in 8 fingers, diode 1.44/1.25 um
     - 225.4
     -
     - 8.0 at ff_hot
     - 3.44
   * - 4
     - the same sinks in 4 fingers
     -
     -
     -
     - 3.83
   * - 5
     - sinks of 24 fingers of 1.25/1.25 um, their diode one such finger
     - 221.3
     - 0.211
     - 9.1 at ff_hot
     - 3.76
   * - 6
     - Cm1 3.4 pF; the design as committed (CI at 8332826)
     - 223.5
     - 0.154
     - 5.9 at ff_hot
     - 3.77

SFDR at ss_cold read 86.1 dB in attempt 1, 80.0 dB in attempt 5 and 80.4 dB in attempt
6: without breakpoints through the sampling edge, ``sfdr`` reads the simulator's floor
there (``doc/failures.rst``), and the circuit's own distortion is read on the model
bench's transistor record. In the CI run at 8332826 every target of the step is met:
noise 223.5 uV at worst, phase margin 63.8 deg (ss_hot), settle 0.154 mV (ss_cold),
SFDR 89.8, 80.4, 84.8 and 85.1 dB at tt, ss_cold, ss_hot and ff_hot, wake-up 715 ns,
held common mode 8.8 mV and active power 3.77 mW at tt.

Design targets before drawing
-----------------------------

The targets were settle 0.35 mV, phase margin 60 deg (the worse break), SFDR 70 dB,
wake-up 800 ns and active power 3.9 mW. Settling at ss_cold resisted first.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - settle at ss_cold (mV)
     - phase margin at ff_hot (deg)
     - power at tt (mW)
   * - 1
     - Cm1 3.6 pF
     - 0.444
     - 62.1
     -
   * - 2
     - Cm1 3.2 pF
     - 0.277
     - 59.5
     -
   * - 3
     - Cm1 3.2 pF, PMOS mirrors widened for gmf
     - 0.372
     - 62.3
     -
   * - 4
     - Cm1 3.0 pF (first whole run)
     - 0.262
     - 61.0
     - 4.18
   * - 5
     - PMOS mirrors finger for finger, stage 2 cut, gm3 raised, stronger trim
       (``signoff run signoff/lifsha.toml``)
     - 0.103
     - 60.1
     - 3.94

Active power ends 0.04 mW over its 3.9 mW target and under the locked 4.0 mW. The
remaining current is the output stage, which sets the phase margin at ff_hot, and a
fifth-scale CMFB replica of about 95 uA.

Model agreement
---------------

model_agreement holds the model's SFDR within 3 dB of the transistors' at tt, on the
same 64-hold record at 4.53125 MHz, with the model's noise off. Each attempt ran
``signoff sim signoff/lifsha.toml model --corner tt --samples 0`` on the extracted
amplifier with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - attempt
     - model and record
     - model_sfdr_db
     - transistor sfdr_db
     - gap_db
   * - 1
     - slewing and one exponential after a static polynomial fitted to the staircase's
       settled values; transistor record at reltol 1e-3
     - not kept
     - 84.1
     - not kept
   * - 2
     - polynomial fitted to the values read 40 ns after the hold edge, where the record
       reads them; fits at reltol 1e-4, transistor record at reltol 1e-3
     - 111.3
     - 84.1
     - 27.2
   * - 3
     - as 2, with the transistor record at reltol 1e-4 as well
     - 111.3
     - 103.3
     - 8.05
   * - 4
     - as 2, with the sfdr deck's breakpoints every 50 ps through the sampling edge
       (``doc/failures.rst``); transistor record at reltol 1e-3
     - 111.3
     - 106.2
     - 5.1
   * - 5
     - as 4, with the transistor record at reltol 1e-4
     - 111.3
     - 108.0
     - 3.33
   * - 6
     - tracking lag from input ramps through each level at 10 mV/ns a side
       (``model/lag.sp``) in place of the on-resistance table; stair as in 5; transistor
       record at reltol 1e-4 with the breakpoints, on the present extracted amplifier
     - 110.73
     - 107.58
     - 3.15
   * - 7
     - as 6, with the stair at the record's 100 ns clock, each level read in its second
       hold, and the memory of the previous hold in the model
     - 109.65
     - 107.58
     - 2.07
   * - 8
     - as 7, with the ramps at 10 and 5 mV/ns: the lag at zero slope by level, and its
       growth with the square of the slope
     - 109.13
     - 107.58
     - 1.55

In attempt 1 the settling error of the transistors at 40 ns was mostly proportional to
the signal, after an overshoot, so slewing followed by one exponential got its shape and
sign wrong, and the figures were not kept.

The transistor record at reltol 1e-3 shows no harmonic. Its error is spread over every
bin at -84 to -92 dBc, and the residual after a sine fit is twice as large where the
input slope is steep (85 uV rms) as where it is flat (41 uV rms), which is a timing
error of a few picoseconds at the sampling instant. The same deck at reltol 1e-4 reads
101.1 dB. At 1e-4 the record still shows a slope-dependent floor near -101 dBc, so part
of the 8 dB of attempt 3 is the simulator too. The bench keeps its transistor record at
the configuration's 1e-3, as ``sfdr`` runs it, because at 1e-4 that record alone takes
47 minutes at tt. So CI printed a gap of about 22 dB, which was the simulator's floor and
not the model's error.

Attempts 4 and 5 remove that floor. Attempt 4's record comes from ``signoff sim
signoff/lifsha.toml sfdr --corner tt`` with the breakpoints in the deck; attempt 5 is
the same composed deck with ``.option reltol=1e-4``, run by hand with ngspice
(40 minutes). Both records now peak at the third harmonic, so the figures compare
the model with a mechanism of the circuit. The bench keeps its record at reltol 1e-3,
and CI prints a gap near 5 dB; the best figure is 3.33 dB.

We split the third harmonic into the part in phase with a static nonlinearity and the
part in quadrature, which a tracking time constant gives. Figures are relative to the
fundamental, from hand runs of the composed sfdr deck at tt with the breakpoints; the
model ran in Icarus on the tt parameters of the clean-clone run.

.. list-table::
   :header-rows: 1

   * - record
     - input
     - in phase
     - quadrature
   * - transistors, reltol 1e-4
     - 0.46875 MHz (bin 3)
     - -2.82e-6
     - 0.13e-6
   * - transistors, reltol 1e-4
     - 4.53125 MHz (bin 29)
     - -3.03e-6
     - 2.60e-6
   * - model
     - 0.46875 MHz (bin 3)
     - -2.29e-6
     - 0.15e-6
   * - model
     - 4.53125 MHz (bin 29)
     - -2.32e-6
     - 1.42e-6

The model's static fit has converged: the stair deck at reltol 1e-5 gives -2.10e-6
in phase, against -2.29e-6 at 1e-4 (at 1e-3 it gives -0.41e-6, which is why the fits
run at 1e-4). Two parts of the gap remain. The transistors' static third harmonic is
25 to 35% larger than the stair's, and their quadrature part is 1.8 times the model's.
The model's time constant is (Rsource + Ron(Vin) + Rbottom) times the sampled
capacitance, and its even part comes from the curvature of Ron alone (about
-1.7 ps/V2). It leaves out the charge that the source supplies through its 50 ohm to
the input node's junctions and to the switch channel, which could account for the
missing curvature; that has not been measured. A fit of the time constant from input
ramps through each level, in place of the on-resistance table, would measure it. That change and a stair run with
50 ns holds, as the record has, are the next attempts.

At reltol 1e-3 the third harmonic of the record still moves with the breakpoints
(3.8e-6 to 7.7e-6 over six placements and spacings at bin 29), so a gap read from the
CI record carries about 3 dB of the simulator's accuracy.

Attempts 6 to 8
~~~~~~~~~~~~~~~

The transistor record of attempts 6 to 8 is the bench's own, from ``signoff sim
signoff/lifsha.toml model --corner tt`` on the present extracted amplifier, at reltol
1e-4 with the breakpoints. It took 1393 s of CPU (``record_cpu_s``) and gave 107.58 dB,
the same file to the bit in both runs below. The attempt 5 model reads 111.30 dB on it,
a gap of 3.72 dB. Attempt 8 is that command on the committed bench, which now prints the
split of both records (``hd3_inphase``, ``hd3_quadrature`` and their ``model_`` twins).
For attempts 6 and 7, the lag deck with one slope and the new stair ran through the
bench's own deck writer with the tt header and netlist of the first run, and the model
ran in Icarus on those parameters against the same transistor record.

.. list-table::
   :header-rows: 1

   * - attempt
     - model in phase
     - model quadrature
     - transistors in phase
     - transistors quadrature
   * - 5, present amplifier
     - -2.32e-6
     - 1.42e-6
     - -3.44e-6
     - 2.38e-6
   * - 6
     - -2.27e-6
     - 1.82e-6
     - -3.44e-6
     - 2.38e-6
   * - 7
     - -2.75e-6
     - 1.82e-6
     - -3.44e-6
     - 2.38e-6
   * - 8
     - -2.52e-6
     - 2.42e-6
     - -3.44e-6
     - 2.38e-6

The ramps cross each level at the hold edge and run on for 2 ns, and the input is back
at the level well before the read, so that the two ramps of a level leave the same input
on the open switch. The difference of the two held values over the static gain gives the
lag, which counts the charge the 50 ohm source supplies to the input node's junctions,
the bootstrap network and the switch channel. Only the sum of the two pads' lags is seen,
so each pad gets the mean of a level and its mirror. The lag is near -43 ps at tt, so
the sampling instant falls about 0.4 ns after the clk pin's edge, just past the 0.36 ns
of the RC product. Its curvature is -2.0 ps/V², against the -1.7 ps/V² of the
on-resistance table, which raised the quadrature part from 1.42e-6 to 1.82e-6.

At 5 mV/ns the lag is 0.08 ps less than at 10 mV/ns at every level, so the lag grows
with the square of the slope (about 1150 ps ns²/V²). In the record the slope is largest
where the input crosses mid-scale, and this term adds to the quadrature part with the same
sign as the curvature. With it, attempt 8's quadrature part is 2.42e-6 against the
transistors' 2.38e-6.

The stair now runs at the record's clock. Its first holds agree with the old 100 ns
stair to 0.4 uV, so the hold length does not matter. The memory does: each hold carries
-2.3 to -3.1 uV per volt of the previous held value, and the first hold of the lowest
level, which follows eight holds at mid-scale, is 1.3 uV off the value that level holds
after itself. On the 0.7 V sine, the polynomial through the first holds gives a static
third harmonic of -2.22e-6 (the old stair -2.29e-6) and the one through the second holds
-2.77e-6. The third- and fifth-order terms trade off against each other on nine levels
(-2.0e-5 /V² and 1.1e-5 /V⁴ in the old fit, -1.3e-5 /V² and -0.5e-5 /V⁴ in the new), so
the harmonic is the figure to compare. The memory is linear and adds no harmonic, but the
model carries it (``memory_uv_per_v``).

The row is met at 1.55 dB. The rest of the gap is the static part, 27% short of the
transistors'. It is within what the stair resolves: the same stair deck composed for the
bench run and for the hand run of attempt 7, which differ only in their include paths,
gave held values up to 0.45 uV apart, which moves the model's in-phase part between
-2.52e-6 and -2.75e-6. The lag deck composed twice with the same paths gave the same
file to the bit, so the spread is how far the solution at reltol 1e-4 depends on
incidental detail of the deck, not a seed. The transistors' split is no steadier between
decks: the earlier hand run of the composed sfdr deck gave -3.03e-6 and 2.60e-6
(108.0 dB), and the bench's record on the present amplifier -3.44e-6 and 2.38e-6
(107.58 dB).

In CI
~~~~~

The bench of attempt 8 then ran in the clean-clone CI runs named in
``runs/ci_time.rst``, on the amplifier extracted with its fingers merged
(``runs/extraction.rst``). With the record whole, in the first run, the model read
108.73 dB against the transistors' 107.82 dB, a gap of 0.91 dB (in phase -2.74e-6 and
-3.18e-6, quadrature 2.42e-6 and 2.53e-6). The record now runs in four parts side by
side to shorten CI (``runs/ci_time.rst``). In the last run the model read 108.73 dB
against the transistors' 107.71 dB, a gap of 1.02 dB (in phase -2.74e-6 and -3.39e-6,
quadrature 2.42e-6 and 2.33e-6).
