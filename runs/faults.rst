Planted faults
==============

Bootstrap capacitor at a third of its size
------------------------------------------

``tests/faults/small_boot_cap.patch`` sets the default side of the bootstrap
capacitor in ``lifsha_boot`` to 9.8 um instead of 17 um, so Cboot drops from
0.58 pF to 0.19 pF. Only the two input switches use the default; the sampler's
own switches give their side explicitly and are unchanged.

We applied the patch to a copy of the project (``git archive HEAD``, the
working files on top, the built amplifier layout and logic netlist copied
into ``build/``) and ran, from the copy's root::

    patch -p1 < tests/faults/small_boot_cap.patch
    signoff sim signoff/lifsha.toml model --corner CORNER --samples 0
    signoff sim signoff/lifsha.toml sfdr --corner CORNER --samples 0
    signoff sim signoff/lifsha.toml track --corner ss_cold --samples 0

The clean figures come from the same commands in the project itself. All runs
are on the schematic of the sampler and switches and the extracted amplifier.

What the slip does to the switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate is boosted less, so the on-resistance rises and bends over the input
range. The model bench's tracking deck reads it at 15 levels from 0.55 V to
1.25 V:

.. list-table::
   :header-rows: 1

   * - corner
     - clean, ohm
     - patched, ohm
   * - tt
     - 31.2 to 34.4
     - not run
   * - ss_cold
     - 35.1 to 41.0
     - 57.4 to 98.3
   * - ss_hot
     - 46.4 to 53.4
     - 71.8 to 111.6

The track bench prints ``boot_ron_max_ohm = 99.4`` at ss_cold with the patch,
against the limit of 60 ohm, so the ``boot_ron`` row fails there.

What it does to the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The model takes its tracking time constant from that table, so the slip
reaches its records. Figures from the model bench:

.. list-table::
   :header-rows: 1

   * - corner
     - model_sfdr_db clean
     - model_sfdr_db patched
     - sfdr_long_db clean
     - sfdr_long_db patched
     - sndr_db clean
     - sndr_db patched
   * - tt
     - 111.3
     - not run
     - 87.84
     - not run
     - 63.99
     - not run
   * - ss_cold
     - 100.6
     - 81.0
     - 88.7
     - 79.8
     - 64.85
     - 64.72
   * - ss_hot
     - 102.1
     - 83.3
     - 87.32
     - 81.4
     - 63.46
     - 63.40

The long-record SFDR falls by about 9 dB at ss_cold and stays near 80 dB, far
above the 64 dB of ``model_sfdr_long``. The size of the drop is what the
mechanism gives. The odd part of the on-resistance cancels between the two
halves; only its even part about 0.9 V survives, and it leaves a third
harmonic of about tau2·A²·ω/4, where tau2 is the curvature of the time
constant. At ss_cold that curvature is about 33 ohm/V² times 2.5 pF, which
puts the third harmonic near -83 dBc.

What it does to the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sfdr bench, as the configuration runs it (reltol 1e-3):

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_db clean
     - sfdr_db patched
     - sndr_db patched
   * - tt
     - 84.09
     - 89.42
     - 79.44
   * - ss_cold
     - not run
     - 77.33
     - 68.42

The clean figure at tt was taken before the ready logic joined the top level;
the clean record at ss_cold was not run. Neither patched record shows a harmonic: the largest bins of the patched ss_cold record
are 31, 9, 16 and 24 at -77 to -80 dBc, and the third harmonic (bin 23) is not
among them. Both records sit on the floor described below.

With the breakpoints that the sfdr deck now places through the sampling edge
(``doc/failures.rst``), the same commands at ss_cold read:

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_db clean
     - sndr_db clean
     - sfdr_db patched
     - sndr_db patched
   * - ss_cold
     - 97.09
     - 91.23
     - 84.13
     - 73.84

The clean record's largest bins are the fifth and third harmonics (-97.1 and
-101.3 dBc). The patch lowers SFDR by 13 dB, but its error is spread over many bins
between -84 and -86 dBc, with no low-order harmonic standing out, and it stays 20 dB
above the row's 64 dB.

With the lag fit
~~~~~~~~~~~~~~~~

The figures above come from the model as it was, whose tracking time constant was the
on-resistance table times the sampled capacitance. The model now takes its tracking
lag from input ramps through each level (``model/lag.sp``), and the amplifier is the
merged extraction. We ran the patched copy again at every corner::

    signoff sim signoff/lifsha.toml model_long --samples 0

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_long_db clean
     - sfdr_long_db patched
   * - tt
     - 87.84
     - 87.84
   * - ss_cold
     - 88.71
     - 80.76
   * - ss_hot
     - 87.32
     - 82.27
   * - ff_hot
     - 86.61
     - 86.61

At ss_cold the patched lag runs from 195 ps at mid-scale to 206 ps at the ends of the
range, against 112.5 to 112.8 ps clean (read from the narrow-tail run below, whose lag
deck has no amplifier in it). That curvature takes the long record down by about as
much as the on-resistance table did, and it stays far above 64 dB.

Conclusion
~~~~~~~~~~

A third of the bootstrap capacitor does not bring either SFDR row near 64 dB:
the model's long record keeps about 80 dB at the slow corners and the
transistor record 84 dB at ss_cold. The fault entry aimed at
``spec:model_sfdr_long`` (small_boot_cap_model) is therefore not caught, and it
stays in the configuration as a listed miss in ``signoff/pending``. The slip is
caught by the switch's own row, ``boot_ron``, at ss_cold, by a second entry with
the same patch (small_boot_cap_switch). The fault that the model catches is
the narrow tail source below.

Tail source at a third of its width
-----------------------------------

``tests/faults/narrow_tail.patch`` draws the first stage's tail source ``xm0``
40 um wide, the width of the input pair on the next line, instead of 120 um.
The slip is made alike in ``spice/lifsha_amp.spice`` and in the device table of
``layout/lifsha_amp.tcl``, so the drawn core still matches its schematic, and
its fault entry (narrow_tail_model) rebuilds the layout with ``make layout``.
It is the model-visible fault that small_boot_cap_model could not be.

How the slip reaches the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench simulates the amplifier from its extracted layout. In the patched
run folder of ``model_long`` at ss_cold, the extracted ``lifsha_amp`` in
``cells.spice`` holds the tail as 24 fingers of 1.67 um (40 um in all), netgen
reports that the circuits match uniquely, and the stair deck (``stair/run.sp``)
includes that netlist. The tail then carries less current, so the hold slews and
settles slower, and a full-scale hold is still short of its final value at 40 ns,
where the stair fit reads its static polynomial. The model takes that shortfall
into its transfer polynomial.

Candidates
~~~~~~~~~~

Each candidate was an edit of one width in a copy of the project (the work tree
with its built layout and logic netlist). The tail's width was changed alike in
the schematic and the layout table, followed by ``make layout``. Each copy was
run from its root with::

    signoff sim signoff/lifsha.toml model_long --corner ss_cold

All figures below come from the model, with parameters fitted on the schematic
of the sampler and switches and the extracted amplifier.

.. list-table::
   :header-rows: 1

   * - candidate
     - sfdr_long_db at ss_cold
     - what the fits gave
   * - clean
     - 88.71
     - on-resistance 35.1 to 41.0 ohm, slew 0.0261 V/ns, settle_error_uv 80
   * - ``lifsha_boot`` default ``wsw=3`` instead of 30
     - 88.71
     - on-resistance 352 to 404 ohm, almost straight over the range, so the tracking
       error stays linear
   * - ``lifsha_boot`` default ``side=7`` instead of 17
     - no figure
     - the tracking fit stops on ``sampled capacitance -67.4597 pF is out of range``;
       the on-resistance runs from 170 ohm at 0.55 V to 8.05 kohm at 1.25 V
   * - ``xm0`` at 60 um instead of 120 um
     - 64.78
     - slew 0.0187 V/ns, settle_error_uv 1101; 79.29 dB at ss_hot
   * - ``xm0`` at 40 um instead of 120 um (kept)
     - 45.13
     - slew 0.0137 V/ns, settle_error_uv 12388, fit_residual_uv 446

A dropped digit in the switch width raises the on-resistance tenfold but keeps
it nearly straight. Its odd part cancels between the two halves and its even
part stays under an ohm, so the model does not move. A dropped digit in the
bootstrap capacitor leaves too little boost at high input (8 kohm at 1.25 V),
and the tracking fit stops, which is no catch. The half-width tail stays just
above the limit at ss_cold, the worse of the two corners it was run at. The
40 um tail is kept.

The kept patch at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the patched copy's root::

    signoff sim signoff/lifsha.toml model_long --corner CORNER

and, for the clean figures, the same command in the project itself. Every fit
ran to its end at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_long_db clean
     - sfdr_long_db patched
     - slew_v_per_ns clean
     - slew_v_per_ns patched
     - settle_error_uv clean
     - settle_error_uv patched
   * - tt
     - 87.84
     - 74.70
     - 0.0635
     - 0.0288
     - 10.4
     - 352
   * - ss_cold
     - 88.71
     - 45.13
     - 0.0261
     - 0.0137
     - 79.9
     - 12388
   * - ss_hot
     - 87.32
     - 56.15
     - 0.0292
     - 0.0217
     - 30.4
     - 4374
   * - ff_hot
     - 86.61
     - 85.35
     - 0.1081
     - 0.0487
     - 3.6
     - 4.2

The slip bites hardest at the slow corners, where the patched hold slews
slowest. ``model_sfdr_long`` fails at ss_cold and ss_hot, so the fault entry is
caught.

What it does to the transistor rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the patched copy's root and from the project itself, with the same decks::

    signoff sim signoff/lifsha.toml sfdr --corner ss_cold
    signoff sim signoff/lifsha.toml track --corner ss_cold

.. list-table::
   :header-rows: 1

   * - figure at ss_cold
     - clean
     - patched
   * - ``sfdr.sfdr_db``
     - 81.78
     - 34.89
   * - ``sfdr.sndr_db``
     - 72.65
     - 33.91
   * - ``track.boot_ron_max_ohm``
     - 40.98
     - 40.98
   * - ``track.flip_ron_max_ohm``
     - 101.81
     - 101.81
   * - ``track.track_err_mv``
     - 5.31
     - 5.31

The transistor record fails ``sfdr`` by a wider margin than the model fails
``model_sfdr_long``. The stair polynomial's residual of 446 uV at ss_cold shows
that a fifth-order fit does not follow the shortfall near full scale; we have
not checked how much of the 10 dB between the two records that accounts for.
The track bench has no amplifier, and its figures do not move.

With the lag fit and the merged amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The candidates above ran on the model with the on-resistance table and on Magic's
per-finger extraction. With the model's lag fit and stair at the record's clock, and
the merged extraction, the patched copy at ss_cold gives ``sfdr_long_db = 50.79``
(slew 0.0178 V/ns, settle_error_uv 36854), from the same command. In the clean-clone
CI run named in ``runs/ci_time.rst`` (last run), the fault entry narrow_tail_model
reran ``model_long`` at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - sfdr_long_db clean
     - sfdr_long_db patched
   * - tt
     - 87.84
     - 75.34
   * - ss_cold
     - 88.71
     - 50.79
   * - ss_hot
     - 87.32
     - 68.12
   * - ff_hot
     - 86.61
     - 85.35

With the new stair the slip fails model_sfdr_long at ss_cold alone, by 13 dB, and
signoff reports the fault caught.

Conclusion
~~~~~~~~~~

The 40 um tail brings the model's long record to 50.8 dB at ss_cold, below the
64 dB of ``model_sfdr_long``, with every fit complete (45.1 dB at ss_cold and
56.2 dB at ss_hot on the model before its lag fit). It stays above the limit at
the other corners. The entry
narrow_tail_model is the fault that the model catches, and small_boot_cap_model
stays a listed miss.

The floor of the transistor record
----------------------------------

The transistor sfdr record at tt reads 84.09 dB with SNDR 74.5 dB although the
transient has no noise. Its error is spread over every bin between -84 and
-92 dBc with no harmonic standing out, and the residual after a sine fit is
twice as large where the input slope is steep (85 uV rms) as where it is flat
(41 uV rms): a timing error of a few picoseconds at the sampling instant. The
same deck with ``.option reltol=1e-4`` in place of the configuration's 1e-3
reads SFDR 101.10 dB and SNDR 93.51 dB, with the residual down to 9 and 5 uV.
The 84 dB is therefore the simulator's accuracy at reltol 1e-3, not a
mechanism of the circuit, and no model of the circuit should carry it.

The model bench fits at reltol 1e-4, since its fits read errors of a few
microvolts. With its transistor record at 1e-4 too, on the current top level,
it printed at tt:

- ``model_sfdr_db = 111.302``, ``sfdr_db = 103.256``, ``gap_db = 8.04606``;
- ``sndr_db = 63.9932``, ``sfdr_long_db = 87.8436``.

That record's largest bins (18, 10, 26 at -103 to -105 dBc) are still no
harmonics, and its residual is still larger at steep slope (7.9 against
4.8 uV rms), so part of the 8 dB is the floor at 1e-4. The run took 62 CPU
minutes, 47 of them in the record, so the bench keeps the configuration's
1e-3 for its transistor record, as the sfdr bench does; ``model_agreement``
fails either way.

The floor came from the time step through the sampling edge, which differed from hold
to hold. The sfdr deck now pins its time points there, and at reltol 1e-3 the clean
record reads 106.2 dB at tt with the third harmonic as its largest bin
(``runs/attempts.rst``, model agreement, attempts 4 and 5).

After the noise step
--------------------

The folding sinks, Cm1 and the CMFB replica's placement changed
(``runs/noise_budget.rst``), and ``tests/faults/narrow_tail.patch``,
``tests/faults/gmf_same_half.patch`` and ``tests/faults/cm1_same_half.patch`` were
written again against the new schematic and layout table, with the same slips. In the
clean-clone CI run at 8332826 every entry but the listed miss was caught:

.. list-table::
   :header-rows: 1

   * - entry
     - row it must fail
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - clean design
     - model_sfdr_long (dB)
     - 89.23
     - 90.31
     - 88.64
     - 87.86
   * - narrow_tail_model
     - model_sfdr_long (dB)
     - 66.13
     - 45.89
     - 63.72
     - 87.23
   * - small_boot_cap_model (listed miss)
     - model_sfdr_long (dB)
     - 89.23
     - 80.99
     - 82.52
     - 87.86
   * - gmf_same_half
     - phase_margin, hold break (deg)
     - -162.9
     - -148.9
     - -163.6
     - -166.8

cm1_same_half, in ``signoff/lifsha_amp.toml``, fails LVS on the redrawn core, and
small_boot_cap_switch and ready_short fail boot_ron and the logic bench as before.

The signal path drawn
---------------------

With the input switches and the sampler drawn, signoff simulates their extraction, so a
slip in their schematic alone no longer reaches a bench. ``tests/faults/small_boot_cap.patch``
now edits the size table of ``layout/lifsha_boot.tcl`` with the schematic, and both of
its entries build with ``make layout``. Each drawn block's configuration has a slip of
its own drawing. In the clean-clone CI run at 8db4723 every entry but the listed miss
was caught:

.. list-table::
   :header-rows: 1

   * - entry
     - row it must fail
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - clean design
     - model_sfdr_long (dB)
     - 87.29
     - 90.35
     - 86.98
     - 86.97
   * - narrow_tail_model
     - model_sfdr_long (dB)
     - 63.97
     - 42.12
     - 59.36
     - 87.15
   * - small_boot_cap_model (listed miss)
     - model_sfdr_long (dB)
     - 85.72
     - 72.88
     - 75.40
     - 86.87
   * - small_boot_cap_switch
     - boot_ron (ohm, at most 60)
     - 82.2
     - 154.9
     - 159.7
     - 73.9
   * - gmf_same_half
     - phase_margin, hold break (deg)
     - -164.5
     - -150.5
     - -165.0
     - -168.8
   * - sampler_unit_small, ``signoff/lifsha_sampler.toml``
     - sampler_ratio_p (0.713571 to 0.714999)
     - 0.712956
     - 0.712962
     - 0.712960
     - 0.712956

- small_boot_cap_model reads 72.9 dB at ss_cold, against 81.0 dB when the slip was in
  the schematic alone (the run at 8332826 above). The drawn switch's gate wiring takes a
  larger share of the boost from the smaller capacitor, and boot_ron under the slip
  reads 159.7 ohm at ss_hot. The model's long record still stays above 64 dB, so the
  entry stays listed in ``signoff/pending``; its transistor sfdr was last read on the
  schematic switch (84.1 dB, above).
- ``tests/faults/sampler_unit_small.patch`` draws one C1 unit of the p half, xc1p3,
  at 9.5 um a side instead of 9.85 um. LVS merges the ten parallel units before it
  compares sizes within 1%, and C1 is then 0.7% small, so the slipped sampler passes
  DRC and LVS; its charge ratio falls from 0.714346 to 0.712956 at tt, under the row's
  0.1% band around 5/7, while the n half moves by less than 2e-5. It costs the ratio
  bench at four corners, 162 CPU seconds in that run.
- ``tests/faults/boot_cap_drawn_small.patch``, in ``signoff/lifsha_boot.toml``, draws
  the input switch's bootstrap capacitor at 9.8 um a side while its schematic keeps 17
  um, and LVS fails on it: "xcb is cap_mim_m3_1 area=289 in the schematic and
  area=96.04 in the layout". It simulates nothing; it costs one ``make layout`` and the
  three cells' LVS.
- ready_short fails the logic bench (18 failed checks) as before.

The MDAC mode
-------------

``tests/faults/mdac_refs_crossed.patch``, in ``signoff/lifsha_mdac.toml``, crosses the
two reference wires of the sub-DAC's n side, so that for D = +1 or -1 both Cs plates go
to one reference. It runs the MDAC-alone bench once, at tt, where mdac_residue_error
sits, and in the clean-clone run at 8e1d262 the residue error read 450.1 mV against the
0.98 mV limit (the residue range 0.966 V), so the slip is caught. It cost 62 CPU seconds.
