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
