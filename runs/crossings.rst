Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's
ranges allow, with ``signoff run crossings/lifsha_crossings.toml --only spec``, on the
extracted amplifier core and the schematics of the other blocks. The corners are ff at
1.62 V and 85 C with passives low (ff_hot_low_supply), ss at 1.62 V and -20 C with
passives low (ss_cold_passives_low), and ff at 1.98 V and 85 C with passives high
(ff_hot_passives_high). The slow and cold corner itself is ss_cold, which CI runs.
Every row was met, so nothing was mended. The first cut's run, on the schematic, had
also met every row.

The table is the run of the drawn core after the noise step (the folding sinks, Cm1
and the CMFB replica's placement changed; ``runs/noise_budget.rst``), at 8332826; the
amplifier is signoff's own Magic extraction of the drawn core, one device a finger. The run before it, on the drawn core of 466cdd3, read 59.9,
65.9 and 63.3 deg of phase margin and 22.3 uS of least load conductance; every row
was met there too.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - bias_start (ns)
     - at most 500
     - 106.7
     - 131.8
     - 115.0
   * - phase_nonoverlap (ns)
     - at least 0.5
     - 0.924
     - 1.484
     - 0.675
   * - phase_advance (ns)
     - at least 0.3
     - 0.710
     - 1.072
     - 0.539
   * - capture_lead (ns)
     - at least 0.5
     - 0.977
     - 1.469
     - 0.734
   * - boot_ron (ohm)
     - at most 60
     - 45.9
     - 44.9
     - 33.7
   * - flip_ron (ohm)
     - at most 150
     - 115.0
     - 119.9
     - 76.0
   * - phase_margin (deg, worse break)
     - at least 55
     - 64.2
     - 65.0
     - 66.9
   * - cm_phase_margin (deg)
     - at least 45
     - 103.1
     - 106.8
     - 108.3
   * - load_conductance (uS)
     - above 0
     - 37.1
     - 29.0
     - 22.3
