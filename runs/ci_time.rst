CI time
=======

CI runs ``.ci/run`` on 8 cores. Its aim is 30 minutes, and the budget we hold it to is
45 minutes of wall time and 300 CPU minutes. The full-SHA transients dominate it, so
the changes below make each of them cheaper without dropping a row, a corner, a
mismatch sample, a fault or a release phase.

Before
------

A clean clone of the design before these changes (commit 094dd3a), with an empty
HOME, took 101 minutes of wall time and 530 CPU minutes: 3658 s for the
specification's checks and 2267 s for the planted faults. make test's table then gave
the wall time of each run, summed over each bench's runs, which stands for CPU time
only as far as one ngspice thread had one core:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time, s
   * - sfdr
     - 4
     - 6623
   * - settle
     - 24
     - 5592
   * - wake
     - 4
     - 3616
   * - pm
     - 24
     - 2396
   * - func
     - 4
     - 1377
   * - capture
     - 4
     - 1346
   * - pd
     - 4
     - 614

The model, logic and flow benches were missing from that table. The fault on
model_sfdr_long reran the whole model bench at every corner, its 28-minute transistor
record at tt included, which was most of the faults' time.

What changed
------------

Every deck now ends by printing the CPU time of its own ngspice process, and every
command bench its own time with that of the children it waited for
(``scripts/cpu_time.tcl``). make test sums them by bench and by planted fault, and
the log ends with the whole run's wall and CPU time.

The single-run figures below come from ``signoff sim signoff/lifsha.toml BENCH
--corner CORNER --samples 0`` on the per-finger extracted amplifier, one run before
and one after each change, on a machine that other simulations shared (load 6 to 20
on 8 cores), so the CPU times carry some tens of percent of that load.

.. list-table::
   :header-rows: 1

   * - change
     - run
     - CPU before, s
     - CPU after, s
     - figures before
     - figures after
   * - settle: six warm-up holds in place of eight, the long hold 200 ns in place
       of 400 ns
     - settle, ss_cold
     - 143.9
     - 86.4
     - error 0.1038 mV, offset -0.0388 mV
     - error 0.1019 mV, offset -0.0384 mV
   * - pd: the time step may grow to 20 ns while nothing switches
     - pd, ff_hot
     - 94.3
     - 18.8
     - 0.018422 uA
     - 0.018421 uA

The long hold settles to within 1 nV by 150 ns after its edge (0.499835 V from 150 ns
to 399 ns at ss_cold), so the last 200 ns carried nothing. The warm-up does carry
something: after three holds at zero the held value still reads 19 uV and the error
0.0801 mV, after five 6.4 uV and 0.0986 mV, after six 2.4 uV and 0.1019 mV, against
0.1038 mV after eight. We kept six, which moves the error by 2%.

wake's 1 us of power-down before each release is now 300 ns. The run starts from the
operating point with pd high, and three clock cycles let the phases and the logic
settle into power-down. On the per-finger netlist at ss_hot (``wake``), wake_up stays
715.1 ns at 1 us and at 300 ns, and the common mode at the first marked hold moves by
0.01, 0.00, 0.19 and 0.76 mV on the four release phases. We first took that for a node
still moving in power-down and kept 1 us. The clean-clone CI run on the merged netlist
then showed the same figure moving by 0.53, 0.00, 0.19 and 0.70 mV between the two
netlists at 1 us, so the first marked hold, which falls while the common-mode loop is
still recovering, carries that much of the simulator's path whatever the span. The
worst release moves from 10.28 to 10.08 mV, against the 15 mV limit.

The warm-up of the transistor record stays at eight holds. From one record at tt
(reltol 1e-4, with the sampling-edge breakpoints), the 64 holds after two to eight
warm-up holds give an SNDR of 101.7, 102.3, 103.9, 104.7, 105.3, 105.7 and 105.9 dB,
so the start-up transient is still visible after five holds.

The amplifier with its fingers merged
-------------------------------------

The benches now simulate the project's own extraction of the drawn core, with
parallel fingers merged and each merged transistor given mult beside m
(``runs/extraction.rst``). It has 146 device lines against Magic's 511 a finger, and
the same capacitance on every node to the last digit printed. On the same decks the
small-signal figures agree to every digit. The 20-sample figures at tt move within
what 20 samples resolve: the offset sigma reads 4.80 mV against 4.28 mV, and a sigma
estimated from 20 samples carries a standard error of about 16%, so 0.7 mV either way.
A single run costs 40 to 60% less CPU time on it (settle at ss_cold 134 s against
64 s, pm 41 s against 16 s, func 176 s against 104 s).

The sampling-edge breakpoints only in the model's record
--------------------------------------------------------

The six breakpoint sources now sit only in ``model/record.sp``, the transistor record
that the model is compared with, and ``benches/sfdr.sp`` runs without them. Without
them the SFDR reads the simulator's floor at the sampling edge, spread over every bin,
and so it moves by a few dB with anything that moves the time points, the netlist
included. It stays far above the 64 dB limit.

.. list-table::
   :header-rows: 1

   * - corner
     - with the breakpoints, per-finger netlist, dB
     - without, per-finger, dB
     - without, merged, dB
     - CPU without, per-finger and merged, s
   * - tt
     - 106.2
     - 89.4
     - 91.5
     - 719, 453
   * - ss_cold
     - 97.1
     - 81.8
     - 79.3
     - 728, 498
   * - ss_hot
     - 91.8
     - 92.7
     - 90.6
     - 697, 453
   * - ff_hot
     - 107.7
     - 85.6
     - 89.2
     - 734, 469

The first column is from the clean-clone CI run at commit 9953719, the others from
``signoff sim signoff/lifsha.toml sfdr --samples 0`` on each netlist at the commit of
this change.

The model bench split
---------------------

``model`` runs at tt, where its two locked rows are: the block simulations, the
transistor record at reltol 1e-4 with the breakpoints, and the model on both records.
``model_long`` runs at every corner for model_sfdr_long and repeats only the block
simulations and the model, so the planted faults on that row no longer rerun the
transistor record. The block simulations (the lag ramps, the stair and the noise run)
now start side by side, and beside the record at tt.
