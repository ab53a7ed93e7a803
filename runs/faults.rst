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

Conclusion
~~~~~~~~~~

A third of the bootstrap capacitor does not bring either SFDR row near 64 dB:
the model's long record keeps about 80 dB at the slow corners and the
transistor record 84 dB at ss_cold. The fault entry aimed at
``spec:model_sfdr_long`` (small_boot_cap_model) is therefore not caught, and it
stays in the configuration as a listed miss in ``signoff/pending``. The slip is
caught by the switch's own row, ``boot_ron``, at ss_cold, by a second entry with
the same patch (small_boot_cap_switch).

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
