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
