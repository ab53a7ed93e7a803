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
start side by side. signoff reruns a bench under a planted fault two corners at a
time, so a fault on model_sfdr_long takes two rounds of ``model_long``, each as long
as its longest block simulation.

signoff starts the benches in the order of the rows that read them, so ``model``
starts after the sfdr and wake runs, and its transistor record sets the end of the
specification's checks. The record now runs as four parts side by side. Part k starts
16k cycles into the record with its input advanced by the phase of those cycles, and
gives its 16 holds after eight warm-up holds of its own. The first part is the first
quarter of the whole record to the bit. The others differ from it where their
warm-up has not died away (1.0 uV at the first hold read) and by the simulator's path
(up to 2.5 uV in a hold). At tt on the merged netlist:

.. list-table::
   :header-rows: 1

   * - record
     - sfdr_db
     - third harmonic in phase
     - in quadrature
     - gap_db
     - CPU, s
   * - whole, 72 cycles (first CI run below)
     - 107.82
     - -3.18e-6
     - 2.53e-6
     - 0.91
     - 1047
   * - two parts of 40 cycles (``signoff sim signoff/lifsha.toml model --corner tt``)
     - 108.29
     - -3.02e-6
     - 2.38e-6
     - 0.44
     - 1315
   * - four parts of 24 cycles (second CI run below)
     - 107.71
     - -3.39e-6
     - 2.33e-6
     - 1.06
     - 809

The parts move the third harmonic by 5 to 8%, about as much as two composed decks of
the same record differ (``runs/attempts.rst``), and the gap stays far inside 3 dB. A
trial of the lag ramps through 8 levels in place of 15 cut that deck's CPU time by
40% but moved its slope term by 15% (1324 against 1151 ps per (V/ns)²) and was taken
back. So was a 2 ns maximum step in the lag deck (247 s against 335 s of CPU), which
moved the slope term by 8%.

After
-----

Clean clones of the project, each with ``../shared`` beside it, an empty HOME and
CI=true, ran ``bash .ci/run`` on this machine with nothing else running on it in their
last part. Each passed, with SIGNOFF OPEN for ``signoff/lifsha.toml`` (noise open until
the run after the noise step, and the listed miss small_boot_cap_model) and SIGNOFF PASS
for ``signoff/lifsha_amp.toml``.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - wall, min
     - CPU, min
     - specification's checks, s
     - planted faults, s
   * - first
     - d745e8e
     - 65.8
     - 314.4
     - 1875
     - 1998
   * - second
     - cb8c78f
     - 26.1
     - 139.0
     - 811
     - 717
   * - third
     - 466cdd3
     - 26.7
     - 156.0
     - 842
     - 724
   * - after the noise step
     - 8332826
     - 23.7
     - 135.5
     - 715
     - 676

The wall and CPU times are make test's own closing figures, and the two phases are
signoff's. The run after the noise step adds no bench; its amplifier draws less current
and its output noise bench prints its devices. Its 20 CPU minutes less than the third
run are mostly settle (596 against 752 s), the model benches and sfdr (834 against 951
s), with nothing else simulated on the machine. The first run had the transistor record
whole, and other simulations on this machine shared it for part of its time. Between the
first and the second run the record went into four parts, the lag ramps into 8 levels
and wake's power-down into 300 ns. The lag ramps alone account for the 17 CPU minutes
between the second and the third run, and wake's span for about 4, so most of the 175
minutes between the first two runs is the machine: the same settle run took 2 to 4
minutes in the first run and 30 seconds in the second. CPU time here is what the
processes were charged, which a loaded machine inflates, so a figure in this file holds
only beside another taken in the same run. The last two runs leave about half of the 45
minutes and of the 300 CPU minutes free, and they are inside the 30-minute aim.

Bench by bench, from make test's table in the run after the noise step (8332826). The
model benches include their Icarus runs, and flow its OpenROAD run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU, s
     - wall, s
   * - model_long
     - 4
     - 1317
     - 931
   * - model_long under narrow_tail_model
     - 4
     - 1269
     - 1166
   * - model_long under small_boot_cap_model
     - 4
     - 1271
     - 1179
   * - model
     - 1
     - 1063
     - 344
   * - sfdr
     - 4
     - 834
     - 990
   * - settle
     - 24
     - 596
     - 600
   * - wake
     - 4
     - 557
     - 565
   * - capture
     - 4
     - 261
     - 516
   * - func
     - 4
     - 195
     - 195
   * - pm
     - 24
     - 223
     - 349
   * - track
     - 4
     - 95
     - 156
   * - phases
     - 4
     - 80
     - 123
   * - track under small_boot_cap_switch
     - 4
     - 99
     - 171
   * - flow
     - 1
     - 56
     - 73
   * - power
     - 1
     - 40
     - 62
   * - pm under gmf_same_half
     - 4
     - 40
     - 80
   * - pd
     - 4
     - 16
     - 16
   * - noise
     - 4
     - 13
     - 15
   * - startup
     - 4
     - 9
     - 9
   * - logic, and logic under ready_short
     - 1 each
     - under 1
     - under 1
   * - pm of ``signoff/lifsha_amp.toml``
     - 4
     - 31
     - 32

A command bench's wall time is shorter than its CPU time where its simulations run side
by side. ``model`` and ``model_long``, with the two planted faults that rerun
``model_long``, now take 60% of the CPU time, half of it in the faults.

The signal path drawn
---------------------

With the input switches and the sampler drawn, every full-SHA bench runs on their
extraction, and two configurations of kind analog join CI: ``signoff/lifsha_boot.toml``
(DRC, LVS, the boot bench, a planted slip that LVS catches) and
``signoff/lifsha_sampler.toml`` (DRC, LVS, the ratio bench, a planted slip that the ratio
row catches). Three clean-clone runs, each with ``../shared`` beside it, an empty HOME
and CI=true, with nothing else simulated on the machine:

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - wall, min
     - CPU, min
     - specification's checks, s
     - planted faults, s
   * - first, the model bench stopped (``doc/failures.rst``)
     - 9832248
     - 43.6
     - 257.7
     - 1364
     - 1070
   * - second, green
     - 552336e
     - 45.4
     - 265.0
     - 1415
     - 1137
   * - third, green, the drawn blocks' configurations beside the SHA's
     - 8db4723
     - 41.0
     - 252.0
     - 1327
     - 1119

The third run is inside the 45 minutes and the 300 CPU minutes, not inside the 30-minute
aim. Against the run at 8332826 (23.7 minutes, 135.5 CPU minutes) most of the rise is
the machine, not the design:

- The func deck of 6abdc09, whose netlists are those of 8332826, took 91.6 s of CPU at
  tt run alone on this machine (``signoff sim signoff/lifsha.toml func --corner tt`` in
  a work tree of 6abdc09), where the run at 8332826 gave func 195 s over its four
  corners, 49 s a run. startup, which simulates the bias alone, took 9 s over four
  runs in both.
- The drawn cells cost little beside that. Two copies of each func deck at tt, the one
  of 6abdc09 and the one of the second run above, ran side by side with ``rusage all``:
  5195 against 5188 time points, 66 to 70 s of device load time in all four, and 105
  and 130 s of elapsed time before against 130 and 137 s after
  (``runs/extraction.rst``).

The second run was 0.4 minutes over the 45. Its planted faults took 1137 s of wall time
for 4523 s of CPU, four cores: signoff runs the faults side by side, and a fault on
model_sfdr_long reruns ``model_long`` one corner at a time, each corner's lag and stair
decks side by side. The three configurations of the drawn blocks then ran one after
the other for about three minutes. ``make test`` now starts them beside
``signoff/lifsha.toml``, under ``nice -n 19``, so that they take the cores its faults
leave idle, and prints their output after its own. Their wall time in the table below
is therefore mostly waiting.

Bench by bench, from make test's table in the third run (8db4723):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU, s
     - wall, s
   * - model_long
     - 4
     - 2430
     - 1562
   * - model_long under small_boot_cap_model
     - 4
     - 2139
     - 1931
   * - model_long under narrow_tail_model
     - 4
     - 2073
     - 1856
   * - model
     - 1
     - 1977
     - 630
   * - sfdr
     - 4
     - 1676
     - 2170
   * - settle
     - 24
     - 1152
     - 1187
   * - wake
     - 4
     - 904
     - 932
   * - pm
     - 24
     - 467
     - 733
   * - capture
     - 4
     - 447
     - 858
   * - func
     - 4
     - 365
     - 377
   * - track
     - 4
     - 256
     - 420
   * - track under small_boot_cap_switch
     - 4
     - 212
     - 367
   * - phases
     - 4
     - 124
     - 224
   * - power
     - 1
     - 84
     - 127
   * - flow
     - 1
     - 67
     - 100
   * - pm under gmf_same_half
     - 4
     - 63
     - 126
   * - pd
     - 4
     - 46
     - 47
   * - noise
     - 4
     - 20
     - 21
   * - startup
     - 4
     - 9
     - 11
   * - logic, and logic under ready_short
     - 1 each
     - under 1
     - under 1
   * - pm of ``signoff/lifsha_amp.toml``
     - 4
     - 67
     - 3450
   * - boot of ``signoff/lifsha_boot.toml``
     - 4
     - 10
     - 19
   * - ratio of ``signoff/lifsha_sampler.toml``
     - 4
     - 201
     - 5191
   * - ratio under sampler_unit_small
     - 4
     - 162
     - 225

The new benches cost little: boot 10 CPU seconds, ratio 201, and its planted slip 162.
boot_cap_drawn_small simulates nothing. The model benches' fits (``model/lag.sp`` and
``model/stair.sp``, about 300 s each a corner) are now the largest part of the CPU
time, thirteen of each in a run.

The MDAC mode
-------------

``signoff/lifsha_mdac.toml`` runs beside the SHA's configuration under ``nice -n 19``,
as the drawn blocks' do. Two clean-clone runs, each with ``../shared`` beside it, an
empty HOME and CI=true, with nothing else simulated on the machine for most of the run:

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - wall, min
     - CPU, min
   * - before the mode (from the table above)
     - a4fa16b
     - 43.7
     - 259.8
   * - first, two front-end runs timed out
     - 846f369
     - 39.5
     - 284.0
   * - second, green
     - 8e1d262
     - 37.0
     - 276.7
   * - third, green, after comments and docs only
     - 74d23c8
     - 33.1
     - 249.9

In the first run the front end's runs at ss_cold and one other corner sat at the lowest
priority behind the SHA's benches and passed signoff's 30 minutes of wall time before
they had their CPU time, so their rows gave no value. The front end, the MDAC alone and
the comparators now allow 60 minutes. That run also showed the CPU budget was close: with
the two missing runs it would have come to about 292 CPU minutes. The MDAC-alone bench
was then cut to one warm-up sample and the six levels at the thresholds and at full
scale, and the front end to three warm-up holds without the 0.3 V levels.

The mode's benches in the second run (8e1d262):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU, s
     - wall, s
   * - frontend (SHA, MDAC and next stage, every corner)
     - 4
     - 933
     - 5631
   * - mdac (MDAC alone, tt and 20 mismatch samples)
     - 21
     - 1396
     - 7486
   * - comp (the comparators, 20 mismatch samples)
     - 20
     - 587
     - 1124
   * - mdac under mdac_refs_crossed
     - 1
     - 62
     - 63
   * - mdac_pm
     - 4
     - 54
     - 109
   * - mdac_noise
     - 4
     - 12
     - 27
   * - mdac_pd (ff_hot)
     - 1
     - 42
     - 82

The mode adds about 51 CPU minutes. The wall times are mostly waiting at the lowest
priority. The SHA's own benches, with the same decks, took 213 CPU minutes in the second
run, 219 in the first and 242 at 8db4723 (the bench table above), which is this
machine's spread. The third run's figures of the mode equal the second's to every digit of
signoff's table. On a day like that of 8db4723 the whole run would come to about 300
CPU minutes, the budget's edge. The largest items of the mode are the 20 mismatch samples
of the MDAC alone and the front end at four corners. The comparator bench runs at reltol 1e-4, because at the configuration's
1e-3 its inputs read 0.3 mV off and decisions near a threshold toggled.
