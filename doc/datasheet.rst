LIFSHA datasheet
================

LIFSHA is a 10-bit, 10 MS/s fully differential sample-and-hold amplifier on SKY130 for
the receive ADC of a wearable ultrasound patch. It samples 1.4 Vpp differential at its
pads and holds 5/7 of it, 1.0 Vpp differential, into 1 pF per side, settled within
0.5 mV 40 ns after the hold edge. The patch powers the channel only for each echo
window, so LIFSHA wakes from power-down in under 1 us, draws under 1 uA while down,
and raises ready on the first hold that it has settled.

The sampler is a flip-around network of four capacitors per pair, C1 = 2 pF and
CD = 0.8 pF per side, with gate-bootstrapped switches. The amplifier has three stages
with reversed nested Miller compensation and one feedforward transconductance: the
output PMOS of each half is driven from the other half's first-stage output, which
matches its sign to the main path and cancels the right-half-plane zero ("A 10b
200MS/s 75.6mW 0.76mm² 65nm CMOS Pipeline ADC for HDTV Applications", Section III.2).
A switched-capacitor CMFB sets the output common mode. A constant-gm bias with a
start-up leg, a non-overlapping phase generator of sky130_fd_sc_hd cells and a small
ready counter complete the block.

Block diagram
-------------

::

            clk   pd
             |     |
        +----v-----v----+   ph1 ph1e ph2 (+ complements), pdi, capture
        | lifsha_phases |-----------------------------------+--> capture
        +---------------+                                   |
   inp -[pad]-+ lifsha_boot +-ap-+-|C1|-+ sp                |
              +-------------+    |      |   +------------+  |
                                 +-|CD|-+---+ lifsha_amp +--+--> outp, outn
             lifsha_sampler: flip (ph2), CD clear and       |     (1 pF each)
             output short (ph1), all bootstrapped           |
   inn -[pad]-+ lifsha_boot +-an- ... mirror half  vcm --+  |
                                                  +------^-----+
           clk, pd, bias_ok +-------------+       | lifsha_bias |<-- pd
          ----------------->| lifsha_ctrl |--> ready  +---------+
                            +-------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground
   * - inp, inn
     - input
     - 1.4 Vpp differential, common mode 0.9 V, from a 50 ohm source
   * - outp, outn
     - output
     - held value, 1.0 Vpp differential, common mode vcm, 1 pF load per side
   * - vcm
     - input
     - 0.9 V common-mode reference from the ADC; draws no DC current
   * - clk
     - input
     - 10 MHz, 50% duty; high samples, and the falling edge at this pin is the hold edge
   * - pd
     - input
     - power-down, high active, asynchronous
   * - capture
     - output
     - the next stage's sampling phase: high in hold, falls at least 0.5 ns before
       ph2 falls and before the outputs are shorted
   * - ready
     - output
     - high in every hold from the first settled one after a pd release or a supply
       ramp; low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - range
     - corners run
   * - supply
     - 1.62 to 1.98 V
     - 1.62, 1.8, 1.98 V
   * - temperature
     - -20 to 85 C
     - -20, 27, 85 C
   * - process, passives
     - SKY130 tt, ss, ff; resistors and MIM high and low
     - tt; ss with passives high; ff with passives low
   * - clock
     - 10 MHz from the board, 0.2 ns edges
     - 10 MHz through 50 ohm
   * - load
     - 1 pF per side (the next stage)
     - 1 pF of cap_mim_m3_1 per side

The four corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C)
and ff_hot (1.98 V, 85 C). Each block's shortest bench was also run at the crossings of
these ranges outside CI (``runs/crossings.rst``).

Normal operation
----------------

While clk is high the bootstrapped input switches track the pads onto C1, the summing
nodes sit at vcmi and CD is cleared to vcm. The outputs are shorted to each other and
the CMFB refreshes. At the falling edge of clk, ph1e opens the bottom-plate switch
first, which sets the sampling instant, ph1 opens the input switches, and ph2 flips C1
and CD onto the outputs. The held value is then (vinp - vinn) x 5/7 with vcm as its
common mode. The next stage samples on the fall of capture, at least 0.5 ns before ph2
falls and before the outputs are shorted again. The held value is specified 40 ns
after the hold edge.

Power-down and wake-up
----------------------

pd high stops the bias and the start-up leg, holds every bootstrap circuit in
precharge, clamps the CMFB plates and the outputs, and clears ready at once. The clock
may run or stop. The supply current is then under 1 uA (pd_current below).

After pd falls the bias starts directly, with no synchroniser in its path. Its flag,
bias_ok, rises when a copy of the core current exceeds half of its design value, 35 to
85 ns after the release over the corners (``startup``). lifsha_ctrl counts hold edges
from the later of the release and bias_ok. Two of them pass through a synchroniser,
because the release is asynchronous, and ready rises less than 1 ns after the sixth,
at the start of the hold that it marks. It stays high in every hold until the next
power-down, so the next stage can take every capture while ready is high.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - event
     - time after the pd release
   * - bias_ok rises
     - 35 to 85 ns
   * - differential hold within 0.5 mV of its final value
     - 340 to 465 ns
   * - first hold marked by ready, read 40 ns after its edge
     - 665 to 715 ns
   * - output common mode at that hold
     - within 6.7 mV of vcm

The hold and ready times are, over the corners, the latest of the four release phases
that ``wake`` runs (settled_ns and wake_ns), in the run named under Performance; the
earliest single release marks its first hold at 590 ns (ff_hot).

An extra hold edge from a metastable synchroniser delays ready by one clock period,
100 ns. ready never marks a hold outside 0.5 mV of the settled value (``wake`` fails
the run if it does). The output common mode is within 15 mV of vcm at the first marked
hold, so no one-shot CMFB preset is needed.

.. image:: lifsha_wake.png
   :alt: Wake-up with ready at the slowest corner

The figure shows the latest of the four release phases at ss_hot, from the
``wake`` run named below: the differential output in each hold, ready, and the output
common mode against vcm.

Supply ramp
~~~~~~~~~~~

bias_ok stays low while the bias core is dead, also during a supply ramp with pd low,
so ready stays low until the bias runs. The core starts at about 1.0 to 1.25 V, and the
count then runs, so with a ramp slower than about 1 us from that point to 1.62 V ready
can rise before the supply is in range. Hold pd high until the supply is within
1.62 to 1.98 V.

Performance
-----------

Every figure below comes from one ``signoff run signoff/lifsha.toml``, in the
clean-clone run of ``.ci/run`` at commit 8db4723, the worst over the corners tt,
ss_cold, ss_hot and ff_hot unless the row names one corner.
Source says which netlist the figure comes from: the drawn input switches and sampler
as signoff's extraction of their layout, the drawn amplifier core as its extraction with
parallel fingers merged, all with their capacitances, and the phase generator and the
bias as schematics ("extracted signal path"); the drawn switches alone ("extracted
switches"); the schematics alone ("schematic"); or the real-number model ("model").
The phase generator's kit cells are simulated as the kit's transistor netlists, without
junction areas or wiring, so the hold phase starts earlier than with the drawn cells, and
settle at ss_cold, the corner with the least margin, reads low.
lifsha_ctrl is simulated as its synthesised sky130_fd_sc_hd cells in every full-SHA
bench.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 14 10

   * - row
     - limit
     - worst
     - where
     - source
     - bench
   * - function (held gain)
     - 0.7071 to 0.7214
     - 0.71416 to 0.71431
     - ff_hot to ss_cold
     - extracted signal path
     - func
   * - settle (error at 40 ns)
     - at most 0.5 mV
     - 0.168 mV
     - ss_cold
     - extracted signal path
     - settle
   * - settle_mismatch
     - at most 0.5 mV
     - 0.096 mV
     - tt, 20 samples
     - extracted signal path
     - settle
   * - offset (sigma, reported only)
     - none
     - 4.64 mV
     - tt, 20 samples
     - extracted signal path
     - settle
   * - phase_margin (worse of the input and output breaks)
     - at least 55 deg
     - 64.4 deg
     - ss_hot
     - extracted signal path
     - pm
   * - cm_phase_margin
     - at least 45 deg
     - 103.1 deg
     - ss_hot
     - extracted signal path
     - pm
   * - bias_start
     - at most 500 ns
     - 152 ns
     - ss_cold
     - schematic
     - startup
   * - sfdr
     - at least 64 dB
     - 78.6 dB
     - ss_cold
     - extracted signal path
     - sfdr
   * - sfdr_stretch (tt)
     - at least 70 dB
     - 89.4 dB
     - tt
     - extracted signal path
     - sfdr
   * - wake_up (to the first hold marked by ready, latest of four release phases)
     - at most 1000 ns
     - 715 ns
     - ss_cold, ss_hot
     - extracted signal path
     - wake
   * - wake_common_mode (at that hold)
     - at most 15 mV
     - 6.7 mV
     - ss_hot
     - extracted signal path
     - wake
   * - pd_current
     - at most 1 uA
     - 0.018 uA
     - ff_hot
     - extracted signal path
     - pd
   * - power (tt)
     - at most 4.0 mW
     - 3.79 mW
     - tt
     - extracted signal path
     - power
   * - noise (estimate)
     - at most 250 uV
     - 221 uV
     - ff_hot
     - extracted signal path
     - noise
   * - output_cm (held common mode)
     - at most 15 mV
     - 8.7 mV
     - ss_cold
     - extracted signal path
     - func
   * - load_conductance (o1 and o2)
     - above 0
     - 17.8 uS
     - ss_hot
     - extracted signal path
     - pm
   * - load_conductance_mismatch
     - above 0
     - 21.2 uS
     - tt, 20 samples
     - extracted signal path
     - pm
   * - capture_error (switched 1 pF next stage)
     - at most 0.5 mV
     - 0.248 mV
     - ss_hot
     - extracted signal path
     - capture
   * - capture_lead
     - at least 0.5 ns
     - 0.73 ns
     - ff_hot
     - schematic
     - phases
   * - phase_nonoverlap
     - at least 0.5 ns
     - 0.67 ns
     - ff_hot
     - schematic
     - phases
   * - phase_advance
     - at least 0.3 ns
     - 0.54 ns
     - ff_hot
     - schematic
     - phases
   * - boot_ron
     - at most 60 ohm
     - 57.0 ohm
     - ss_hot
     - extracted switches
     - track
   * - flip_ron
     - at most 150 ohm
     - 125 ohm
     - ss_hot
     - extracted switches
     - track
   * - model_agreement (tt)
     - at most 3 dB
     - 0.24 dB
     - tt
     - model and extracted signal path
     - model
   * - model_sndr (tt, stretch)
     - at least 60 dB
     - 65.4 dB
     - tt
     - model
     - model
   * - model_sfdr_long (4096 points, with noise)
     - at least 64 dB
     - 87.0 dB
     - ff_hot
     - model
     - model_long
   * - logic_bench
     - 0 failures
     - 0
     - -
     - RTL and model in Icarus
     - logic
   * - logic_reset
     - 0 unknown outputs
     - 0
     - -
     - RTL and cells in Icarus
     - logic
   * - flow_setup
     - at least 0 ns
     - 8.74 ns
     - slow and fast
     - routed lifsha_ctrl
     - flow
   * - flow_hold
     - at least 0 ns
     - 0.125 ns
     - slow and fast
     - routed lifsha_ctrl
     - flow
   * - flow_route
     - 0 violations
     - 0
     - -
     - routed lifsha_ctrl
     - flow

At ss_cold a mismatch sample can miss settle's 0.5 mV at 40 ns.

.. image:: lifsha_settle.png
   :alt: Settling of the stretched hold at the slowest corner

The settling of the stretched hold of ``settle`` at ss_cold, the worst corner, from the
run named above, against the held value at its end. The step is made of two consecutive
holds, of -0.5 V and then +0.5 V differential (inputs of -0.7 V and +0.7 V), 1.0 V
apart, which is the step_v that the bench prints. The outputs are shorted to each other
in every sampling phase, so each hold starts from about zero and its own transition is
0.5 V, not a 1.0 V slew. The output passes 10% of that transition 7.4 ns after the hold
edge and 90% at 20.4 ns, overshoots by 1.2 mV at 30.9 ns, and settles linearly from
there, inside 0.5 mV from 35.9 ns and at 0.17 mV by 40 ns, with the phase generator's
cells as plain netlists; the drawn cells start the hold later.

.. image:: lifsha_spectrum.png
   :alt: 64-point spectra of the sfdr record

The 64-hold spectra of ``sfdr`` at tt and at ss_cold, the worst corner. The deck runs at
the configuration's reltol 1e-3 with no breakpoints through the sampling edge, so what
both records show is the simulator's floor, a timing error at the edge spread over every
bin, its largest bin at -78.6 dBc at ss_cold and -89.4 dBc at tt, and no harmonic of the
circuit stands out (``doc/failures.rst``). The circuit's own distortion is read on the
model bench's transistor record at reltol 1e-4 with the breakpoints: 92.7 dB at tt
(model_agreement), where the model reads 92.9 dB. The fit's second-order term a2 alone
gives a second harmonic of -92.8 dBc at the record's 0.7 V input amplitude, and the
third harmonic is 3.4 uV, -103 dBc. Before the sampler and the switches were drawn the
record read 110.3 dB (CI run at 8332826), with the third harmonic as its largest bin.
The drawn halves are not exact mirrors (the ratio bench reads 0.714346 and 0.714454 for
the p and n halves at tt, and the summing nodes carry 128 and 135 fF of wiring), which
lets a second-order term through; which part of them sets a2 has not been traced.

Noise by device
~~~~~~~~~~~~~~~

The noise row is an estimate: ``.noise`` in hold, 1 kHz to 10 GHz, plus the kT/C that
the bottom-plate switch samples. On the extracted signal path it reads 189.8, 168.0,
202.9 and 221.5 uV rms at tt, ss_cold, ss_hot and ff_hot (the run named above), of
which the sampled kT/C is 56, 48, 57 and 66 uV. The extracted netlists rename their
devices, so the device figures below come from the same bench on the schematic, before
the signal path was drawn (``signoff sim
signoff/lifsha.toml noise --schematic`` at 8332826), which reads 208.3, 184.9, 222.3 and
237.7 uV; ``runs/noise_budget.rst`` has the whole table, before and after the folding
sinks were moved to a low gm/Id.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - devices (each of a pair)
     - tt, uV (share of the power)
     - flicker / thermal at tt, uV
     - ff_hot, uV (share)
   * - folding sinks xm2p, xm2n
     - 77.8 (15.0%)
     - 36.0 / 68.9
     - 86.2 (14.2%)
   * - CMFB trim xm10p, xm10n
     - 52.8 (6.9%)
     - 21.4 / 48.3
     - 56.3 (6.1%)
   * - feedforward xm9p, xm9n
     - 48.8 (5.9%)
     - 2.7 / 48.8
     - 57.0 (6.2%)
   * - stage 2 loads xm7p, xm7n
     - 47.2 (5.5%)
     - 18.5 / 43.4
     - 55.1 (5.8%)
   * - input pair xm1a, xm1b
     - 44.7 (5.0%)
     - 9.2 / 43.7
     - 53.2 (5.4%)
   * - PMOS loads xm5p, xm5n
     - 44.9 (5.0%)
     - 8.9 / 44.0
     - 52.4 (5.3%)
   * - all flicker, summed over the amplifier's devices
     - 71.6
     -
     - 73.4

Every current source, cascode and gain device of the amplifier sits at least 0.106 V
above its Vdsat at every corner (the sink at ss_cold; the bench prints the smallest
margin as headroom_min_v).

Real-number model
-----------------

``model/lifsha_model.sv`` describes the held sample in real numbers, in Icarus. Each
sample is the input at the hold edge less its slope times a tracking lag, which is a
table over the input range plus a term that grows with the square of the slope. A
fifth-order polynomial, fitted to the values read 40 ns after the hold edge, gives
the held value, the hold keeps a small share of the previous held value, and seeded
sampled and amplifier noise is added. Slewing and one time constant give the held
value in a hold that has not settled.

The parameters are fitted at each corner from short simulations of the blocks, all at
reltol 1e-4. ``model/lag.sp`` ramps the input switches and the sampler through 15
levels at two slopes, ``model/stair.sp`` holds 9 levels twice each on the whole SHA and
then two full-scale steps, and ``benches/noise.sp`` gives the noise. The ``model``
bench then runs the model on the sfdr record with its noise off, against the
transistor record of the same input at reltol 1e-4 with breakpoints through the
sampling edge, and on a 4096-point record with its noise on. The transistor record runs
as four parts side by side, each of 16 holds after 8 warm-up holds of its own, with
its input advanced by the phase of the cycles before it. ``model_long`` repeats
the fits and the 4096-point record at every corner. Parameters at tt:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - tt
     - name in the bench
   * - tracking lag, 0.55 to 1.25 V
     - -19.04 to -18.83 ps
     - tau_*mv_ps
   * - lag growth with the slope squared
     - 971 ps per (V/ns)²
     - lag_slope_ps_ns2_per_v2
   * - gain a1
     - 0.71420
     - a1
   * - second-order term
     - 4.68e-5 /V
     - a2_per_v
   * - third-order term
     - -8.01e-6 /V²
     - a3_per_v2
   * - memory of the previous hold
     - 0.35 uV/V
     - memory_uv_per_v
   * - slew rate, differential
     - 0.060 V/ns
     - slew_v_per_ns
   * - settling time constant
     - 2.36 ns
     - settle_tau_ns
   * - sampled noise, amplifier noise
     - 56 uV, 181 uV rms
     - ktc_noise_uv, amp_noise_uv

These figures come from the ``model`` bench at tt in the run named under Performance.

Logic
-----

lifsha_ctrl (``rtl/lifsha_ctrl.sv``) keeps its state in six sky130_fd_sc_hd dfrtn_1
flip-flops on the falling clock edge, 14 cells in all after synthesis (``make ctrl``). ``make flow`` takes it through the stock OpenROAD flow for
sky130hd at the slow and fast corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - value
     - source
   * - worst setup slack after routing
     - 8.74 ns
     - flow
   * - worst hold slack after routing
     - 0.125 ns
     - flow
   * - routing and antenna violations
     - 0
     - flow
   * - failed checks of the logic bench around the model
     - 0
     - logic
   * - unknown outputs after reset, RTL and gates
     - 0
     - logic

MDAC mode
---------

In the MDAC mode the SHA drives lifsha_mdac, a 1.5-bit first stage of a 10-bit
pipeline, so that the two form the front end of the patch's ADC. lifsha_mdac samples
the SHA's held output on Cs and Cf (0.5 pF each per side, five 0.1 pF MIM units each)
while capture is high, which is the 1 pF per side that the SHA is specified into. As
capture falls, two dynamic comparators on a resistor ladder decide the input against
plus and minus Vref/4, and while the clock is high the MDAC amplifies. Cf flips onto
the output and the sub-DAC puts the Cs bottom plates on vrefp and vrefn, on vrefn and
vrefp, or shorts them together, for D = +1, -1 or 0. The residue is

    Vres = 2 Vin - D Vref,  Vref = vrefp - vrefn = 0.5 V,

within plus and minus Vref for any comparator error under Vref/4. The next stage samples
the residue as rescapture falls. Its amplifier, lifsha_amp_mdac, is the SHA's with the
outer Miller capacitor Cm1 at 9 units (1.8 pF) for the MDAC's feedback factor of about
0.46. It is written at build time from the SHA's amplifier netlist
(``scripts/amp_mdac.tcl``), so that both share one core, and it carries the estimated
wire loads of the drawn core (``runs/extraction.rst``). The MDAC has its own
constant-gm bias and takes the SHA's pd pin. Its input, flip
and short switches are the SHA's drawn lifsha_boot_flip and lifsha_boot_clear cells. The
rest of the MDAC is a schematic and is not drawn.

::

     SHA outp, outn                         clk  capture  pd
          |                                  |      |      |
          +--[input switches, capture]--+    +------v------+-- rescapture
          |                             |    |  MDAC phases |
          |    +----------------+     Cs, Cf +--------------+
          +--->| lifsha_subadc  |--hi, lo--> sub-DAC (vrefp, vrefn, short)
               | two comparators|            |
               | and the ladder |     +------v---------+
               +-------^--------+     | lifsha_amp_mdac |--> resp, resn
                  vrefp, vrefn        +----------------+      (next stage)

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground; the benches give the MDAC its own vdd so that its power
       is read apart
   * - inp, inn
     - input
     - the SHA's outp and outn
   * - resp, resn
     - output
     - the residue, common mode vcm, 0.5 pF of next stage per side
   * - vrefp, vrefn
     - input
     - vcm + 0.25 V and vcm - 0.25 V from a reference buffer; the benches drive each
       through 100 ohm, and 10 pF between the pins on chip holds them while the Cs
       plates charge
   * - vcm
     - input
     - 0.9 V, the amplifier's common-mode reference
   * - clk, capture, pd
     - input
     - the SHA's clk and pd pins and its capture output
   * - hi, lo
     - output
     - the comparators' decisions for the pipeline's digital correction, valid from
       1.5 ns after capture falls to the next fall: hi above +Vref/4, lo above -Vref/4,
       D = hi + lo - 1; the sub-DAC takes D = +1 whenever hi is set
   * - rescapture
     - output
     - the next stage's sampling phase, high while the residue may be sampled; the
       next stage samples as it falls

The MDAC's phases come from the clock pin and capture through sky130_fd_sc_hd cells.
ph1 is inside the SHA and not on its pins, and the amplify phase must end before ph1
does, so the clock's own edges set it. The amplify phase ends as the clock falls, where
the next stage samples, and from then until the SHA's next hold starts the Cs and Cf
bottom plates are shorted p to n and the outputs are shorted, so that the SHA's hold
starts on a load at common mode. The comparators fire a gate after the summing nodes
open, so that their kickback misses the sample, and the input switches open as the
decision ends. Edges in ns after the clock edge, from a copy of the MDAC-alone bench that
saves the phase nets, run with ``signoff sim`` at 8e1d262 outside CI (MDAC schematic):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - edge
     - tt
     - ss_cold
     - ff_hot
   * - after the clock rises: capture falls
     - 0.23
     - 0.33
     - 0.17
   * - summing nodes open, the sampling instant (ce falls)
     - 0.40
     - 0.58
     - 0.32
   * - comparators fire (eval rises)
     - 0.55
     - 0.83
     - 0.43
   * - input switches open
     - 1.01
     - 1.53
     - 0.78
   * - amplify phase starts (flip and sub-DAC close)
     - 1.36
     - 2.28
     - 1.05
   * - after the clock falls: rescapture falls, the next stage samples
     - 0.36
     - 0.62
     - 0.26
   * - flip switches open
     - 0.72
     - 1.15
     - 0.52
   * - bottom plates shorted p to n
     - 1.31 to 2.51
     - 2.33 to 4.15
     - 0.89 to 1.89
   * - capture rises, the SHA's hold starts
     - 2.32
     - 3.84
     - 1.74
   * - input switches close
     - 3.51
     - 5.91
     - 2.64

A comparator decides in 0.54 ns at tt, 0.78 ns at ss_cold and 0.43 ns at ff_hot for
10 to 30 mV of overdrive (``signoff sim`` of ``comp`` at b9dc374, whose comparator
8e1d262 keeps, outside CI, schematic), inside the 0.6 to 1.4 ns between the comparators'
firing and the amplify phase. The input switches open near the end of the decision,
after the integration that sets it.

Every figure below comes from ``signoff run signoff/lifsha_mdac.toml`` in the
clean-clone run of ``.ci/run`` at 8e1d262, the worst over tt, ss_cold, ss_hot and ff_hot
unless the row names one corner. The SHA is its extracted signal path, as under
Performance, and the MDAC is a schematic with its switches as their extraction. The rows
are the project's own and are not in the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 14 10

   * - row
     - limit
     - worst
     - where
     - source
     - bench
   * - residue_error (front end, common offset removed)
     - at most 0.98 mV
     - 0.238 mV
     - ss_hot
     - extracted SHA, MDAC schematic
     - frontend
   * - residue_range (offset included)
     - at most 0.5 V
     - 0.4984 V
     - ss_cold
     - extracted SHA, MDAC schematic
     - frontend
   * - sha_settle_loaded (settle's pattern, MDAC as the load)
     - at most 0.5 mV
     - 0.175 mV
     - ss_cold
     - extracted SHA, MDAC schematic
     - frontend
   * - mdac_power (tt)
     - at most 4.0 mW
     - 3.57 mW
     - tt
     - extracted SHA, MDAC schematic
     - frontend
   * - mdac_residue_error (MDAC alone)
     - at most 0.98 mV
     - 0.313 mV
     - tt
     - MDAC schematic
     - mdac
   * - mdac_residue_error_mismatch
     - at most 0.98 mV
     - 0.530 mV
     - tt, 20 samples
     - MDAC schematic
     - mdac
   * - comparator_offset
     - at most 62 mV
     - 17.9 mV
     - tt, 20 samples
     - schematic
     - comp
   * - mdac_phase_margin (worse of the input and output breaks)
     - at least 55 deg
     - 71.1 deg
     - ss_hot
     - MDAC schematic
     - mdac_pm
   * - mdac_noise (estimate, at the MDAC's input)
     - at most 250 uV
     - 195 uV
     - ff_hot
     - MDAC schematic
     - mdac_noise
   * - mdac_pd_current
     - at most 1 uA
     - 0.0091 uA
     - ff_hot
     - MDAC schematic
     - mdac_pd

The residue error is read 0.5 ns before rescapture falls, against 2 Vin - D Vref with
Vin the SHA's output as the summing nodes open and Vref the voltage at the MDAC's own
reference pins. Each run's common offset is taken out first, because it is an offset
of the whole converter. It is printed apart (0.015 to 0.035 mV in the front end, -24.9 to +31.9 mV
over the mismatch samples). What is left is mostly finite loop gain, about 0.06% of the
residue. The front end's stair has three warm-up holds, the last code transitions
inside full scale (1 LSB of 10 bits inside 1.4 Vpp at the pads), levels 10 mV either
side of each threshold and zero, then settle's -0.5 V and +0.5 V holds, whose stretched
last hold gives sha_settle_loaded. Every level was decided as ideal thresholds would
decide it, at every corner. The MDAC-alone bench feeds the same levels, without zero,
through 50 ohm on the SHA's phase generator, after one warm-up sample.

.. image:: lifsha_residue.png
   :alt: Residue against the MDAC's input over the stair

The residue and its error over the front end's stair at ss_hot, the corner of
the largest residue error, from the run above.

Noise
~~~~~

The MDAC's noise referred to its input is an estimate from .noise in the amplify phase,
divided by the closed-loop gain of 2, plus the kT/C that it samples on Cs + Cf, because
ngspice has no periodic noise analysis. The MDAC's input is the SHA's output, so the
front end's noise at the SHA's output is the root sum of squares of the SHA's own
(the noise row under Performance) and the MDAC's. At 10 bits over 1.0 Vpp differential
the quantization noise is 282 uV.

.. list-table::
   :header-rows: 1

   * - corner
     - SHA, at its output, uV
     - MDAC, at its input, uV
     - front end, at the SHA's output, uV
   * - tt
     - 189.8
     - 171.5
     - 255.8
   * - ss_cold
     - 168.0
     - 153.0
     - 227.2
   * - ss_hot
     - 202.9
     - 180.0
     - 271.2
   * - ff_hot
     - 221.5
     - 194.7
     - 294.9

Known limits of the mode
~~~~~~~~~~~~~~~~~~~~~~~~

- The amplifier's offset over mismatch takes the residue past Vref at the full-scale
  code transitions: over the 20 samples at tt of the MDAC alone the common offset reads
  -24.9 to +31.9 mV and the residue reaches 0.530 V. A pipeline behind needs that much
  over-range or an offset trim. residue_range holds at every corner without mismatch.
- Over the same samples, two decided one level 10 mV from a threshold against it, as
  comparator offsets of 7 mV sigma will. The residue stays right, because it is formed
  with the decision taken.
- A comparator's threshold moves with the difference between its input's and the
  ladder's common mode, by 12 mV for 15 mV and 22 mV for 30 mV at ff_hot (``comp`` with
  its input common mode raised, outside CI at 8e1d262). The SHA's output common mode is
  held within 15 mV of vcm (output_cm), and every level of the front end's stair was
  decided as ideal thresholds would decide it.
- signoff notes that the front end's operating point converged only through ngspice's
  transient fallback, the comparators being in evaluation at the start. The three
  warm-up holds come before any figure is read.
- The MDAC is not drawn. Its amplifier carries the drawn core's wire loads, and its own
  nets carry estimates.
- No bench times the MDAC's wake-up after pd falls. Its power-down current is read
  (mdac_pd_current), and the front end starts every bench from the operating point with
  pd low.

Area
----

The signal path is drawn; the bias, the phase generator, the logic and the top level's
wiring are not. Sizes are those of the drawing scripts, and the areas are those that
signoff gave in the run named under Performance.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - cell
     - size, um
     - area, um²
     - script
   * - lifsha_amp, with its Miller and CMFB capacitor arrays and their dummies
     - 173.3 by 304.9
     - 52837
     - ``layout/lifsha_amp.tcl``
   * - lifsha_sampler, with its 28 capacitor units, a ring of dummies, and its
       flip, clear and short switches
     - 183.8 by 182.0
     - 33476
     - ``layout/lifsha_sampler.tcl``
   * - lifsha_boot, the input switch (two of them)
     - 36.4 by 33.8
     - 1231
     - ``layout/lifsha_boot.tcl``
   * - lifsha_boot_flip, inside the sampler (four)
     - 34.2 by 32.8
     - 1124
     - ``layout/lifsha_boot.tcl``
   * - lifsha_boot_clear, inside the sampler (three)
     - 33.7 by 24.8
     - 837
     - ``layout/lifsha_boot.tcl``

The drawn cells come to 0.089 mm²: the amplifier, the sampler and the two input
switches.

.. image:: lifsha_amp_layout.png
   :alt: The drawn amplifier core

.. image:: lifsha_sampler_layout.png
   :alt: The drawn sampler

The sampler: the capacitor array at the top, C1 and CD of both halves interleaved in
common centroid inside a ring of dummies. Below it, the upper row of switches holds
the flip switches of C1 with the output short between them, the bottom-plate switches
beside them and the clamps at the ends; the lower row, upside down, holds the flip
switches of CD and the two CD-clear switches, each with its bootstrap capacitor.

.. image:: lifsha_boot_layout.png
   :alt: The drawn input switch

The input switch: its bootstrap capacitor above the driver and the six fingers of the
switch device, the pins on the bottom edge.

Known limits
------------

- The planted slip of a third of the input switch's bootstrap capacitor is not caught by
  the model's long-record row: both the model (72.9 dB in the run named under
  Performance, with the slip in the drawn switch) and the transistors (84.1 dB with the
  slip in the schematic switch, in the run recorded in ``runs/faults.rst``) stay above
  64 dB at ss_cold. The switch's on-resistance row catches it, and the
  model catches the tail source drawn at a third of its width (``runs/faults.rst``).
- During a slow supply ramp with pd low, ready can rise before the supply is in range.
