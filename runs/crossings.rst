Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's
ranges allow, with ``signoff run crossings/lifsha_crossings.toml --only spec`` on the
schematic. The corners are ff at 1.62 V and 85 C with passives low
(ff_hot_low_supply), ss at 1.62 V and -20 C with passives low (ss_cold_passives_low),
and ff at 1.98 V and 85 C with passives high (ff_hot_passives_high). The slow and cold
corner itself is ss_cold, which CI runs. Every row was met, so nothing was mended.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - bias_start (ns)
     - at most 500
     - 121.6
     - 152.8
     - 120.7
   * - phase_nonoverlap (ns)
     - at least 0.5
     - 0.927
     - 1.484
     - 0.674
   * - phase_advance (ns)
     - at least 0.3
     - 0.710
     - 1.070
     - 0.537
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
   * - phase_margin (deg)
     - at least 55
     - 58.4
     - 64.4
     - 67.8
   * - cm_phase_margin (deg)
     - at least 45
     - 135.5
     - 133.2
     - 131.0
