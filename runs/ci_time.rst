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

Two spans were tried and kept as they were:

- wake's 1 us of power-down before each release. With 300 ns (``wake`` at ss_hot)
  wake_up stays 715.1 ns, but the common mode at the first marked hold moves from
  6.50 to 7.26 mV on the release 75 ns after a clock edge and from 10.28 to 10.08 mV
  on the worst one. Some node is still moving in power-down, so the span is not empty,
  and the bench keeps 1 us.
- the warm-up of the transistor record. From one record at tt (reltol 1e-4, with the
  sampling-edge breakpoints), the 64 holds after two to eight warm-up holds give an
  SNDR of 101.7, 102.3, 103.9, 104.7, 105.3, 105.7 and 105.9 dB, so the start-up
  transient is still visible after five holds, and eight stay.
