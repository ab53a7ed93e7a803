Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's
ranges allow, with ``signoff run crossings/lifsha_crossings.toml --only spec``. The
corners are ff at
1.62 V and 85 C with passives low (ff_hot_low_supply), ss at 1.62 V and -20 C with
passives low (ss_cold_passives_low), and ff at 1.98 V and 85 C with passives high
(ff_hot_passives_high). The slow and cold corner itself is ss_cold, which CI runs.
Every row was met, so nothing was mended. The first cut's run, on the schematic, had
also met every row.

The table is the run on the extracted signal path, at 8db4723: the input switches and
the sampler as signoff's extraction of their drawn cells, the amplifier as its merged
extraction, and the phase generator and the bias as schematics. It adds the drawn
blocks' own rows, clear_switch_ron from ``benches/boot.sp`` and the sampler's charge
ratio from ``benches/ratio.sp``, as ``signoff/lifsha_boot.toml`` and
``signoff/lifsha_sampler.toml`` judge them. The spec check took 106 s of wall time.
The run before it, on the drawn core after the noise step at 8332826 with the other
blocks as schematics, read boot_ron 45.9, 44.9 and 33.7 ohm, flip_ron 115.0, 119.9 and
76.0 ohm, and phase margins of 64.2, 65.0 and 66.9 deg; every row was met there too.
The drawn input switch reads 55.1 ohm at ff_hot_low_supply, 4.9 ohm under its limit,
where its schematic read 45.9.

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
     - 55.1
     - 50.1
     - 38.2
   * - flip_ron (ohm)
     - at most 150
     - 106.5
     - 108.7
     - 74.6
   * - clear_switch_ron (ohm)
     - at most 3000
     - 695
     - 1438
     - 306
   * - phase_margin (deg, worse break)
     - at least 55
     - 64.9
     - 65.5
     - 68.3
   * - cm_phase_margin (deg)
     - at least 45
     - 102.9
     - 106.8
     - 107.9
   * - load_conductance (uS)
     - above 0
     - 36.7
     - 29.2
     - 22.3
   * - sampler_ratio_p
     - 0.713571 to 0.714999
     - 0.714356
     - 0.714350
     - 0.714343
   * - sampler_ratio_n
     - 0.713571 to 0.714999
     - 0.714479
     - 0.714473
     - 0.714438
