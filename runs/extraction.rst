Extraction of the signal path
=============================

The amplifier core was drawn first, and the sections up to "Not run" are about its
netlist. The sampler and the bootstrapped switches were drawn after it; "The signal path
drawn" at the end compares the figures before and after.

Merged extraction of the amplifier core
---------------------------------------

Every full-SHA bench simulates lifsha_amp as the netlist extracted from the drawn
core. Magic writes that netlist a finger at a time, 511 device lines against about
110 in the schematic, and a transient on it costs far more CPU than on the schematic.
The benches now run on the project's own extraction with parallel fingers merged,
which ``signoff/lifsha.toml`` and ``signoff/lifsha_amp.toml`` name with
``extracted = "build/extracted_merged/lifsha_amp.spice"``. signoff still extracts the
core itself for its LVS and checks that the merged netlist matches the schematic and
holds at least half of its own capacitance.

How the netlist is made
~~~~~~~~~~~~~~~~~~~~~~~

``make layout`` draws the core and then runs two scripts.

``scripts/extract.tcl`` runs in Magic with the kit's magicrc. It reads
``build/gds/lifsha_amp.gds``, flattens the core, extracts it with capacitance only
(``extract no resistance``, ``ext2spice cthresh 0``, as signoff's ``parasitics = "c"``)
and writes the one ``.ext`` file twice, with ``ext2spice merge none`` and with
``ext2spice merge aggressive``, into ``build/extracted_merged/magic/``.

``scripts/merged_netlist.tcl`` turns the merged netlist into
``build/extracted_merged/lifsha_amp.spice``.

- Each merged transistor keeps its finger width and Magic's m, and gets mult equal
  to m (see below).
- Magic writes the first finger's ad, as, pd and ps on a merged line. The script sums
  each net's junction area and perimeter over the fingers of the finger-by-finger
  netlist and writes the sum divided by m, so that every net keeps its total.
- Dummy transistors and capacitor plates, whose terminals are all on one rail, are
  left out. They carry no current and no charge.
- Only the ports are labelled in the layout. The schematic's inner net names (o1p,
  o2p, c1, tail and the rest) are carried over from the ports inwards, a schematic
  device at a time, where its named nets single out one layout device of its kind
  and size. All 39 schematic nets are named on the present core. The taps inside
  the resistor chains, which no schematic line names, keep Magic's names with a
  ``net_`` prefix.
- The subcircuit carries the schematic's name and port order. Wiring capacitors are
  kept as Magic writes them, except that parallel ones are summed, zero ones dropped
  and the rest sorted.

``make layout`` fails if Magic writes nothing, if a device line or a capacitor line
cannot be read, if the ports differ from the schematic's, or if the merged and the
finger-by-finger netlists disagree on the fingers of a device.

Devices
~~~~~~~

The per-finger netlist is the one that ``signoff extract signoff/lifsha_amp.toml``
writes in ``build/extracted/lifsha_amp.spice``. Both columns were counted with
``tclsh scripts/compare_netlists.tcl build/extracted/lifsha_amp.spice
build/extracted_merged/lifsha_amp.spice o1p o1n o2p o2n outp outn drivep driven inp
inn``. Width is w times m, in um.

.. list-table::
   :header-rows: 1

   * - model
     - per-finger lines
     - merged lines
     - per-finger width
     - merged width
   * - nfet_01v8
     - 99
     - 36
     - 345.04
     - 345.04
   * - pfet_01v8
     - 222
     - 29
     - 866.92
     - 866.92
   * - cap_mim_m3_1 (units)
     - 49
     - 49
     - 477.25
     - 477.25
   * - res_high_po_0p35 (segments)
     - 32
     - 32
     - 11.20
     - 11.20
   * - dummies (nfet, pfet, MIM)
     - 16, 16, 77
     - none
     - 89.94, 66.00, 748.55
     - none
   * - all device lines
     - 511
     - 146
     -
     -

Magic's merge leaves MIM units and resistor segments as they are. Both netlists hold
646 wiring capacitors.

Capacitance node by node
~~~~~~~~~~~~~~~~~~~~~~~~

Wiring capacitance is the sum of every extracted capacitor on the node, coupling
included, in fF. Junction area is the sum of ad and as times m over the transistors
on the node, in um². Both come from the same command as the device table.

.. list-table::
   :header-rows: 1

   * - node
     - per-finger (fF)
     - merged (fF)
     - per-finger junction (um²)
     - merged junction (um²)
   * - o1p, o1n
     - 330.66, 333.06
     - 330.66, 333.06
     - 18.950, 18.950
     - 18.950, 18.950
   * - o2p, o2n
     - 216.81, 211.13
     - 216.81, 211.13
     - 20.097, 20.097
     - 20.097, 20.097
   * - outp, outn
     - 243.51, 234.00
     - 243.51, 234.00
     - 4.970, 4.970
     - 4.970, 4.970
   * - drivep, driven
     - 98.88, 100.66
     - 98.88, 100.66
     - 31.433, 31.433
     - 31.433, 31.433
   * - inp, inn
     - 15.52, 15.07
     - 15.52, 15.07
     - 0, 0
     - 0, 0
   * - all capacitors
     - 2446.3
     - 2446.3
     -
     -

Every figure agrees to the last digit shown. Both are Magic's extractions of the
flattened core with the same settings, and merging touches only the devices.
signoff's pex check reads the same 2446 fF from the merged netlist (``signoff run
signoff/lifsha_amp.toml --only lvs,pex``), and its lvs check matches it, 78 devices
and 22 ports.

mult beside m, not a summed width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Copies made with m share one mismatch draw, and the kit scales the threshold
mismatch of a transistor by 1/sqrt(l·w·mult). Magic's plain m=N would give a merged
device the mismatch of one finger. Two forms fix that: m=N with mult=N, which keeps
the finger width, and one device of the summed width with the summed junction areas.
We ran both at tt against the per-finger netlist. The summed-width form came from
the merged netlist with each m=N line rewritten to w·N, ad·N, as·N, pd·N and ps·N,
in a scratch copy with ``extracted`` pointing at it.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - per-finger
     - m and mult
     - summed width
   * - pm.amp_gain_db
     - 71.115
     - 71.115
     - 74.149
   * - pm.dm_pm_deg
     - 64.3516
     - 64.3516
     - 64.3874
   * - pm.output_pm_deg
     - 76.0267
     - 76.0267
     - 70.8029
   * - pm.hold_ugf_mhz
     - 55.4303
     - 55.4303
     - 58.735
   * - pm.o2_g_us
     - 229.664
     - 229.664
     - 211.512
   * - func.gain
     - 0.714027
     - 0.714027
     - 0.714088
   * - func.cm_error_mv
     - 4.143
     - 4.248
     - 11.754

Commands: ``signoff sim signoff/lifsha.toml pm --corner tt --samples 0`` and
``signoff sim signoff/lifsha.toml func --corner tt``, in each tree.

With m and mult the small-signal figures agree with the per-finger netlist to every
digit printed. The summed width moves each device into another model bin and
changes the narrow-width terms of its threshold, which shifts the stage gains, the
output break's margin by 5 degrees and the held common mode by 7.6 mV. We keep m
with mult.

The mismatch spread with mult follows the per-finger netlist, and with Magic's plain
m it does not. We ran the 20-sample benches at tt on a third copy whose merged
netlist had mult taken out. The offset figures are ``settle.offset_mv``, the
per-finger ones from the datasheet as below; the rest come from ``signoff sim
signoff/lifsha.toml pm --corner tt`` (20 samples, ``--corner tt,ff_hot`` for the
per-finger and the mult netlists).

.. list-table::
   :header-rows: 1

   * - over 20 samples at tt
     - per-finger
     - m and mult
     - m alone
   * - settle.offset_mv, sigma (offset)
     - 4.28
     - 4.80
     - 12.9
   * - settle.error_mv, worst (settle_mismatch)
     - 0.098
     - 0.052
     - 0.204
   * - pm.cmfb_offset_mv, sigma
     - 6.29
     - 7.66
     - 18.3
   * - pm.dm_pm_deg, sigma
     - 2.39
     - 2.80
     - 3.61
   * - pm.output_pm_deg, sigma
     - 3.24
     - 3.48
     - 5.36

With m alone the offset spreads 2.7 times as wide, as the input pair's eight fingers
and the other merged devices each take one finger's mismatch.

Figures on both netlists
~~~~~~~~~~~~~~~~~~~~~~~~

Each figure comes from ``signoff sim signoff/lifsha.toml BENCH --corner CORNER``, run
from the root of this tree for the merged netlist and from a scratch copy without
the ``extracted`` key for the per-finger one, on the same decks. The 20-sample
settle run was not repeated on the per-finger netlist. Its figures are those of the
last CI run, in the datasheet (clean-clone run at commit 9953719, whose settle deck
differs from this one only by the CPU-time line). The other blocks are schematics,
lifsha_ctrl its synthesised cells.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - figure
     - per-finger
     - merged
   * - func, tt
     - gain
     - 0.714027
     - 0.714027
   * - func, tt
     - cm_error_mv
     - 4.143
     - 4.248
   * - func, ss_cold
     - gain
     - 0.714153
     - 0.714146
   * - func, ss_cold
     - cm_error_mv
     - 12.879
     - 12.860
   * - pm, tt
     - dm_pm_deg, cm_pm_deg
     - 64.3516, 102.617
     - 64.3516, 102.617
   * - pm, ff_hot
     - dm_pm_deg, cm_pm_deg
     - 60.1288, 102.264
     - 60.1288, 102.265
   * - settle, ss_cold
     - error_mv
     - 0.10381
     - 0.10381
   * - settle, tt
     - error_mv
     - 0.00523
     - 0.00587
   * - settle, tt, 20 samples
     - error_mv, worst (settle_mismatch)
     - 0.098 (datasheet)
     - 0.0519
   * - settle, tt, 20 samples
     - offset_mv, sigma (offset)
     - 4.28 (datasheet)
     - 4.80
   * - pm, tt, 20 samples
     - load_g_us, lowest and sigma
     - 22.80, 1.27
     - 21.71, 1.09
   * - pm, tt, 20 samples
     - dm_pm_deg, lowest and sigma
     - 59.67, 2.39
     - 60.04, 2.80

The 20-sample runs are ``signoff sim signoff/lifsha.toml settle --corner tt
--samples 20`` and ``signoff sim signoff/lifsha.toml pm --corner tt,ff_hot``. These
runs read the merged netlist with its capacitors in Magic's order, which changes from
one extraction to the next. The committed script writes them sorted, and pm and func
at tt, run again on that netlist, gave the same figures to every digit.
``signoff run signoff/lifsha_amp.toml --only spec`` on it gives amp_phase_margin
60.129 deg at ff_hot, as before.

The small-signal figures agree to every digit. The transient figures differ by up to
0.1 mV in the held common mode and under a microvolt in the settling error, which is
within what reltol 1e-3 leaves between two netlists that order their devices
differently. The samples draw different devices in the two netlists, so only the
spread of a figure compares, and a sigma over 20 samples is uncertain by about 16%.

CPU time
~~~~~~~~

Each run prints ``cpu time X s (ngspice)`` in its run.log. The runs are those of the
figure table. The machine was shared with other work beyond its core count, so a
time can move by nearly half between two runs of one deck. func at tt took 127.8 s
and later 71.3 s on the merged netlist, and the nominal settle run at tt 72.8 s and
96.7 s.

.. list-table::
   :header-rows: 1

   * - run
     - per-finger (s)
     - merged (s)
     - ratio
   * - func, tt
     - 175.6
     - 127.8
     - 0.73
   * - func, tt, again later
     - 154.8
     - 71.3
     - 0.46
   * - func, ss_cold
     - 180.6
     - 104.3
     - 0.58
   * - pm, tt
     - 41.1
     - 16.2
     - 0.39
   * - pm, ff_hot
     - 41.8
     - 16.3
     - 0.39
   * - pm, tt, nominal and 20 samples
     - 864.7
     - 293.7
     - 0.34
   * - settle, ss_cold
     - 134.3
     - 63.6
     - 0.47
   * - settle, tt
     - 133.4
     - 72.8
     - 0.55
   * - settle, tt, nominal and 20 samples
     - not run
     - 1611.1
     -

Faults
~~~~~~

Both faults whose build is ``make layout`` are still caught on the merged netlist. In
a copy of the tree with each patch applied (``patch -p1``, then ``make layout``):

- ``tests/faults/gmf_same_half.patch``: ``make layout`` redoes the extraction, and the
  merged netlist has the feedforward PMOS gates swapped (o1n on driven's device).
  ``signoff sim signoff/lifsha.toml pm --corner ff_hot --samples 0`` gives dm_pm_deg
  -175.1, so phase_margin fails.
- ``tests/faults/cm1_same_half.patch``: ``signoff run signoff/lifsha_amp.toml --only
  lvs`` fails, with o1p and o1n unmatched. ``signoff run signoff/lifsha_amp.toml
  --only faults``, run in this tree, applies the patch itself and reports the fault
  caught by lvs.

The fault check of ``signoff/lifsha.toml`` was not run, because it would also run
the model benches of the other faults.

Not run
~~~~~~~

- The 20-sample settle run on the per-finger netlist. Its figures are the
  datasheet's, and its CPU time is missing from the table.
- The whole ``signoff run`` of either configuration, and drc, which the extraction
  does not touch.
- The pm deck's ff_hot samples, which ``--corner tt,ff_hot`` added, were stopped
  after a few. They are outside CI, which samples at tt only. In merged samples 1 to 5
  and per-finger samples 1 to 3 the hold loop's transient kick did not settle
  (dmfinal 0.41 to 1.32 V either way, dm_stable 0), and dm_pm_deg read -63 to -69
  deg where it was measured. Merged sample 6 settled. The per-finger netlist shows it
  as the merged one does, so merging does not cause it. Its cause is in "The
  hold-state operating point" below.

The hold-state operating point
------------------------------

``benches/hold_net.inc`` tied the summing nodes of the hold-state benches (pm and
noise) to vcmi through 1e13 ohm. ngspice puts 1e-12 S beside every junction, ten
times more, so gmin and leakage set those nodes: the CI run at 6abdc09 read them at
0.042, 0.015 and 0.021 V at tt, ss_cold and ff_hot, against vcmi of 0.254, 0.153 and
0.357 V. pm and noise therefore read the amplifier 0.1 to 0.3 V below its input common
mode. In a mismatch sample at ff_hot the operating point that the transient started
from put the outputs 0.38 to 0.46 V apart, and the kick test read that start as an
unsettled loop although the kick itself died away. That is the finding above.

The tie is now 300 Mohm, a pole near 180 Hz, below the lowest frequency that either
bench reads. 1 Gohm was tried first and left the summing nodes' common mode 9.0 mV
from vcmi at ff_hot, the switch junctions' leakage at 85 C (``doc/failures.rst``).
Both benches print vcmi, sp and sn, and fail when the common mode of sp and sn is more
than 10 mV from vcmi. The mismatch servo still moves the two nodes apart by the
amplifier's offset.

The mismatch run at the two corners that CI does not sample, on the extracted input
switches, sampler and amplifier at a51c86f, is ``signoff sim signoff/lifsha.toml pm
--corner CORNER --samples 20``:

.. list-table::
   :header-rows: 1

   * - figure over 20 samples
     - ss_cold
     - ff_hot
   * - dm_pm_deg (the worse of the input and output breaks)
     - 61.7 to 71.4
     - 60.8 to 68.1
   * - cm_pm_deg
     - 109.4 to 112.6
     - 102.7 to 105.2
   * - dm_kick_ratio, late over early window
     - 2.8e-6 to 1.1e-4
     - 1.4e-7 to 7.0e-6
   * - dmfinal, the output difference after the kick, mV
     - -0.60 to 0.50
     - -0.50 to 0.46
   * - summing nodes' common mode from vcmi, mV
     - 0.17 to 0.20
     - 1.46 to 1.52
   * - load_g_us
     - 17.4 to 20.2
     - 29.5 to 35.3

Every sample is stable, and every kick comes back within 0.6 mV. Earlier runs on the
schematic sampler and switches read 62.5 to 71.9 deg at ss_cold (with 1 Gohm) and
61.6 to 68.9 deg at ff_hot (with 300 Mohm). At tt the nominal phase margin read 66.8
deg on the schematic sampler with 1 Gohm and 66.1 deg on the extracted one; the nominal
figures at every corner are in the table of the next section.

The signal path drawn
---------------------

lifsha_sampler (``layout/lifsha_sampler.tcl``) and the three sizes of the bootstrapped
switch (``layout/lifsha_boot.tcl``) are drawn, and ``signoff/lifsha.toml`` lists their
GDS, so every full-SHA bench runs on signoff's own flat extraction of the input
switches and the sampler (a device a finger, capacitance only) beside the merged
amplifier. Only the phase generator, the bias, the logic and the top level's wiring
are still schematics with estimated loads.

The figures before are ``signoff sim signoff/lifsha.toml BENCH --corner CORNER`` in a
work tree of 6abdc09, the amplifier extracted and the rest schematics. The figures after
are the clean-clone run of ``.ci/run`` at 8db4723, which also holds the servo of the
hold-state benches at 300 Mohm (the section before).

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - after
   * - function (held gain)
     - tt / ss_cold / ss_hot / ff_hot
     - 0.71405 / 0.71418 / 0.71409 / 0.71401
     - 0.71419 / 0.71431 / 0.71418 / 0.71416
   * - settle, mV
     - tt / ss_cold / ss_hot / ff_hot
     - 0.0030 / 0.154 / 0.025 / 0.0012
     - 0.0077 / 0.168 / 0.0024 / 0.0023
   * - sfdr, dB
     - tt / ss_cold / ss_hot / ff_hot
     - 89.8 / 80.4 / 84.8 / 85.1
     - 89.4 / 78.6 / 85.9 / 85.3
   * - capture_error, mV
     - tt / ss_cold / ss_hot / ff_hot
     - 0.169 / 0.197 / 0.255 / 0.239
     - 0.152 / 0.174 / 0.248 / 0.199
   * - noise, uV
     - tt / ss_cold / ss_hot / ff_hot
     - 191.0 / 168.9 / 204.8 / 223.5
     - 189.8 / 168.0 / 202.9 / 221.5
   * - boot_ron, ohm
     - tt / ss_cold / ss_hot / ff_hot
     - 34.4 / 41.0 / 53.5 / 34.8
     - 36.5 / 44.9 / 57.0 / 39.8
   * - flip_ron, ohm
     - tt / ss_cold / ss_hot / ff_hot
     - 82.1 / 101.8 / 131.9 / 80.6
     - 78.3 / 96.1 / 124.8 / 77.7

What moved, and why:

- Held gain, up by 0.9e-4 to 1.5e-4. The drawn array sets the ratio:
  ``benches/ratio.sp`` reads C1/(C1 + CD) of 0.714346 and 0.714454 for the p and n
  halves at tt on the extracted sampler, against 0.71425 for both halves on the
  schematic of 6abdc09 (a copy of the bench's tt deck with that schematic swapped in)
  and 0.714248 on today's, so the drawn wiring, not the estimated loads that were
  removed, moves it. The gain is still within 0.02% of 5/7.
- settle and sfdr at ss_cold. The summing nodes carry 128 and 135 fF of drawn
  wiring, and the noise bench's feedback factor falls from 0.959 to 0.928 at tt, so
  the hold loop is slower and the error left at 40 ns at the slowest corner grows from
  0.154 to 0.168 mV. At the other corners the error at 40 ns is 25 uV or less before
  and 8 uV or less after, twenty times or more under the limit; moves at that level
  were not traced. sfdr reads the simulator's floor at the sampling edge at reltol
  1e-3 (``doc/datasheet.rst``), which moves with the waveform: 1.8 dB lower at
  ss_cold, within 1.1 dB elsewhere, and both ways.
- capture_error, lower at every corner. The next stage of ``benches/capture.sp`` is now
  a bench cell, a 2/10 switch on the drawn switch's driver, where it was lifsha_boot with
  sizes passed to it, which a drawn cell no longer takes (``doc/failures.rst``); its
  own charge injection changed with it.
- noise, 1.2 uV lower at tt and 2.0 uV at ff_hot. Two changes meet here. With the
  sampler and switches still schematics and the servo at 300 Mohm, the noise deck read
  194.3 uV at tt (a copy of the after run's deck with the schematic cells swapped in),
  3.3 uV over the before figure: the amplifier now sits at its input common mode, and
  the sampler's schematic lost its estimated loads. The drawn path then brings it to
  189.8 uV, with the feedback factor at 0.928 against 0.961. The stage shares that
  would split that step are not available on the extracted netlists.
- boot_ron, up by 2 to 5 ohm. The drawn switch is six fingers of 5 um where the
  schematic has one 30 um device, and the kit's models read narrow fingers higher
  (3 um fingers read about 9% more), and its boosted gate carries about 10 fF of
  wiring, which divides the boost (``doc/failures.rst``). 57.0 ohm at ss_hot leaves 3
  ohm to its limit of 60.
- flip_ron, down by 4 to 7 ohm. The flip switch's bootstrap capacitor grew from 12 to
  14 um a side for its drawn gate wiring (``doc/failures.rst``), which more than makes
  up for that wiring.

The extra devices cost little time. In two paired runs of func at tt side by side on
this machine, the deck of 6abdc09 and the deck of the run above each took 5195 and 5188
time points, and 66 to 70 s of device load time (``rusage all``); the elapsed times,
105 and 130 s before and 130 and 137 s after, show how much the machine moved between
runs. Merging the sampler's fingers, as the amplifier's are, was therefore not done.

Estimated wire loads of the MDAC's amplifier
--------------------------------------------

lifsha_amp_mdac is not drawn, so ``scripts/amp_mdac.tcl`` adds estimated wire loads to
the netlist it writes. They are read off the merged extraction of the drawn lifsha_amp
(``build/extracted_merged/lifsha_amp.spice`` of ``make layout`` at 32d2159), rounded up,
with the fringe of the outer Miller array scaled to its 9 of 17 units.

.. list-table::
   :header-rows: 1

   * - net, to
     - lifsha_amp, extracted, fF
     - lifsha_amp_mdac, estimated, fF
   * - o1p, o1n to vss
     - 62.7, 89.4
     - 65
   * - o2p, o2n to vss
     - 59.2, 52.1
     - 60
   * - outp, outn to vss
     - 74.6, 79.4
     - 80
   * - o1n to outp, o1p to outn (outer Miller fringe)
     - 104.0, 104.0
     - 55
   * - o1 to o2 on each side (inner Miller fringe)
     - 60.7, 62.8
     - 60
   * - vcmi to vss
     - 65.6
     - 65
   * - drivep, driven to vss and vdd
     - 46.7, 45.9
     - 45

The o1n to vss figure is 27 fF above o1p's, and the estimate takes the mean; the
MDAC's phase margin at its feedback factor keeps 16 deg over its 55 deg limit in the
run named in ``doc/datasheet.rst``.
