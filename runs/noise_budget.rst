Noise budget by device
======================

Where the amplifier's output noise goes, device by device, before and after the
folding sinks were moved to a low gm/Id. The device figures come from
``signoff sim signoff/lifsha.toml noise --schematic --samples 0`` on the schematic at
the four corners of the specification (the extracted netlist renames its devices, so
the device lines exist on the schematic only). The bench prints each amplifier
device's integrated output noise (1 kHz to 10 GHz) with its flicker part, and each
current source's, cascode's and gain device's Vds, Vdsat and current; the tables are
written from its logs by ``tclsh scripts/noise_table.tcl RUNDIR``, RUNDIR being the
bench's folder (build/signoff/lifsha.sim.noise/spec/noise). The thermal part is the
total less the flicker, in power: channel noise with the gate and terminal resistances.

Summary
-------

.. list-table::
   :header-rows: 1

   * - figure, uV rms differential
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - before, schematic (total_uv)
     - 240.0
     - 217.3
     - 254.9
     - 271.1
   * - before, extracted amplifier (CI at 466cdd3)
     - 225.1
     - 204.2
     - 239.3
     - 259.3
   * - after, schematic (total_uv)
     - 208.3
     - 184.9
     - 222.3
     - 237.7
   * - after, extracted amplifier (``signoff sim`` at 8332826)
     - 191.0
     - 168.9
     - 204.8
     - 223.5
   * - before: stage 1 / stage 2 / stage 3, schematic
     - 186.9 / 73.4 / 117.7
     - 171.9 / 64.9 / 104.5
     - 197.6 / 80.0 / 125.6
     - 207.6 / 84.8 / 135.7
   * - after: stage 1 / stage 2 / stage 3, schematic
     - 142.9 / 76.5 / 117.0
     - 127.0 / 66.4 / 105.5
     - 150.8 / 82.7 / 126.9
     - 162.4 / 89.3 / 131.9

The sampled kT/C term is 55.4, 47.6, 56.6 and 64.9 uV (tt, ss_cold, ss_hot, ff_hot) in
both. The amplifier's flicker noise, summed over its devices, fell from 120.7 to 71.6 uV
at tt and from 120.9 to 73.4 uV at ff_hot. Each sink now gives 77.8 uV at tt (36.0 of
it flicker, 68.9 thermal), against 113.5 uV (77.5 and 82.9) before: 15.0% of the output
noise power against 23.6%.

What changed
------------

- Folding sinks xm2p, xm2n: 25/0.5 um (gm/Id 11, gm 2.18 mS) to 24 fingers of
  1.25/1.25 um each, 30/1.25 um in all (gm/Id 6.4, gm 1.49 mS at 231 uA, tt). Their bias
  diode xdbn is one such finger, so the mirror is finger for finger at 24 to 1.
- Cascode gate diode xdbnc: 0.42/1.3 to 0.42/1.75 um, which raises the fold node so that
  the sink takes the volts the cascode had spare: at ss_cold the sink has 0.106 V above
  its Vdsat (0.088 before) and the cascode 0.166 V (0.216); at ss_hot the cascode has
  0.116 V.
- PMOS cascode gate diode xdbpc: 1.7/1 to 2.5/1 um. The PMOS cascode xm4 had 0.095 V
  above its Vdsat at ff_hot, where the first-stage output sits highest (1.11 V); it now
  has 0.163 V, and the PMOS load xm5 keeps 0.205 V at ss_cold.
- Outer Miller capacitors Cm1: 3.0 to 3.4 pF (17 unit plates).

The smallest margin over the amplifier's sources, cascodes and gain devices is now
0.106 V (the sink at ss_cold), against 0.088 V before. The sinks track the bias
current finger for finger, so the cascode branch, and with it the PMOS mirrors of
stages 2 and 3, run 110 uA at tt against 126 uA before; the active power fell from
3.96 to 3.76 mW at tt (``power``, extracted amplifier).

Paths taken and left, each run on the same bench at the four corners (schematic),
with ff_hot's total unless the line says extracted:

- sinks at 16/1 um with xdbnc 0.42/1.8 um: 241.3 uV, but the sink had only 0.061 V above
  its Vdsat at ss_cold; 18/1 and 9/0.5 um left 0.074 V and 0.090 V, and 9/0.5 um read
  257.0 uV, so the longer channel is the quieter one at this W/L;
- sinks at 40/2 um: no length of xdbnc (1.9 to 2.1 um) gave both the sink at ss_cold and
  the cascode at ss_hot 0.1 V (``doc/failures.rst``);
- a low-threshold cascode (nfet_01v8_lvt) tracks the sink better over temperature (40/2 um
  sinks with 0.42/1.3 um xdbnc: 0.096 V at ss_cold and 0.124 V at ss_hot, 239.0 uV) but
  brings a new device type into the drawn core for 3 uV; not taken;
- sinks at 50/2 um in 8 fingers, xdbn 2.4/2 um, Cm1 3.6 pF (commit 1880d4e): 236.6 uV,
  222.0 uV extracted, but their 200 um² of gate held the wake-up's common mode back by a
  clock: 22.6 mV at ss_hot against 15 (``doc/failures.rst``); 36/1.5 um read 223.7 uV
  extracted and 11.5 mV;
- sinks at 30/1.25 um in 8 or 4 fingers with a 1.44 um diode: the extracted amplifier
  drew 3.44 or 3.83 mW at tt, the narrow diode and the sinks' fingers sitting in
  different model bins, so the sinks and diode were made of the same finger;
- Cm1 at 3.6 pF with these sinks: 223.5 uV became 221.3 uV extracted, but settle read
  0.211 mV at ss_cold against the 0.2 mV design target; 3.4 pF reads 0.156 mV;
- the CMFB trim xm10 at 40/1 um (four times the area): 243.6 against 242.7 uV, its
  thermal noise rising with the length;
- stage 2 loads and output NMOS (xm7, xm8 and the replica's xrn) at twice the length:
  235.1 against 236.6 uV with the 50/2 um sinks; not taken, as it moves the output
  stage's pole and the replica for 1.5 uV.

The resistor degeneration under each sink was not needed and not tried: at ss_cold the
sink and its cascode have 0.27 V between them above their Vdsat, and a drop in a
resistor would come out of that.

Before: the design at 8a094a0
-----------------------------

Vds above Vdsat (V), share of the output noise power (%) and drain current (uA),
one device of each pair

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - xm0
     - 0.389 / 0.0 / 241
     - 0.243 / 0.0 / 162
     - 0.290 / 0.0 / 233
     - 0.559 / 0.0 / 373
   * - xm1a
     - 0.749 / 3.8 / 120
     - 0.895 / 3.1 / 81
     - 0.587 / 3.6 / 116
     - 0.500 / 4.5 / 187
   * - xm2p
     - 0.159 / 23.6 / 246
     - 0.088 / 24.9 / 198
     - 0.174 / 23.3 / 248
     - 0.261 / 22.1 / 331
   * - xm3p
     - 0.401 / 0.2 / 126
     - 0.216 / 0.2 / 116
     - 0.210 / 0.2 / 132
     - 0.556 / 0.1 / 144
   * - xm4p
     - 0.397 / 0.1 / 126
     - 0.642 / 0.1 / 116
     - 0.337 / 0.1 / 132
     - 0.095 / 0.1 / 144
   * - xm5p
     - 0.307 / 4.3 / 126
     - 0.208 / 4.5 / 116
     - 0.263 / 4.3 / 132
     - 0.426 / 4.2 / 144
   * - xm6p
     - 0.910 / 1.2 / 215
     - 0.709 / 1.1 / 193
     - 0.722 / 1.2 / 209
     - 1.093 / 1.2 / 256
   * - xm7p
     - 0.648 / 3.8 / 215
     - 0.699 / 3.6 / 193
     - 0.620 / 4.0 / 209
     - 0.600 / 3.9 / 256
   * - xm8p
     - 0.818 / 3.0 / 101
     - 0.832 / 2.8 / 88
     - 0.797 / 3.0 / 96
     - 0.811 / 3.2 / 121
   * - xm9p
     - 0.741 / 4.5 / 493
     - 0.576 / 4.2 / 447
     - 0.545 / 4.5 / 484
     - 0.885 / 4.9 / 577
   * - xm10p
     - 0.684 / 5.0 / 392
     - 0.722 / 5.1 / 359
     - 0.636 / 5.1 / 387
     - 0.640 / 5.0 / 455
   * - xr1p
     - -- / 0.0 / --
     - -- / 0.0 / --
     - -- / 0.0 / --
     - -- / 0.0 / --
   * - xr2p
     - -- / 0.0 / --
     - -- / 0.0 / --
     - -- / 0.0 / --
     - -- / 0.0 / --
   * - total_uv
     - 240.0
     - 217.3
     - 254.9
     - 271.1

Integrated output noise by device, uV (total / flicker / thermal)

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - xm0
     - 0.0 / 0.0 / 0.0
     - 0.0 / 0.0 / 0.0
     - 0.0 / 0.0 / 0.0
     - 0.0 / 0.0 / 0.0
   * - xm1a
     - 45.3 / 9.3 / 44.4
     - 37.2 / 8.5 / 36.3
     - 47.4 / 9.6 / 46.4
     - 55.9 / 10.2 / 55.0
   * - xm2p
     - 113.5 / 77.5 / 82.9
     - 105.8 / 78.0 / 71.5
     - 120.0 / 79.9 / 89.6
     - 123.7 / 77.1 / 96.7
   * - xm3p
     - 9.2 / 5.6 / 7.3
     - 10.0 / 6.9 / 7.3
     - 9.9 / 4.9 / 8.6
     - 9.4 / 5.5 / 7.6
   * - xm4p
     - 6.9 / 0.3 / 6.9
     - 5.9 / 0.4 / 5.9
     - 7.1 / 0.3 / 7.1
     - 8.1 / 0.3 / 8.1
   * - xm5p
     - 48.6 / 10.0 / 47.6
     - 45.2 / 11.1 / 43.8
     - 51.8 / 10.9 / 50.6
     - 54.1 / 9.2 / 53.3
   * - xm6p
     - 25.1 / 1.4 / 25.0
     - 22.1 / 1.3 / 22.1
     - 27.1 / 1.4 / 27.1
     - 29.4 / 1.5 / 29.3
   * - xm7p
     - 45.3 / 17.3 / 41.9
     - 40.1 / 16.7 / 36.4
     - 49.6 / 17.0 / 46.5
     - 52.2 / 18.4 / 48.8
   * - xm8p
     - 40.2 / 17.0 / 36.4
     - 35.3 / 16.4 / 31.2
     - 43.0 / 16.5 / 39.7
     - 46.7 / 18.2 / 43.1
   * - xm9p
     - 49.5 / 2.8 / 49.4
     - 43.6 / 2.7 / 43.5
     - 52.9 / 2.9 / 52.8
     - 58.2 / 3.0 / 58.2
   * - xm10p
     - 52.4 / 21.4 / 47.8
     - 48.1 / 21.8 / 42.9
     - 56.3 / 21.9 / 51.9
     - 58.7 / 21.4 / 54.7
   * - xr1p
     - 5.1 / 0.0 / 5.1
     - 4.5 / 0.0 / 4.5
     - 5.3 / 0.0 / 5.3
     - 5.9 / 0.0 / 5.9
   * - xr2p
     - 3.5 / 0.0 / 3.5
     - 3.0 / 0.0 / 3.0
     - 3.8 / 0.0 / 3.8
     - 4.1 / 0.0 / 4.1

After: the design at 8332826
----------------------------

Vds above Vdsat (V), share of the output noise power (%) and drain current (uA),
one device of each pair

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - xm0
     - 0.387 / 0.0 / 241
     - 0.242 / 0.0 / 162
     - 0.288 / 0.0 / 233
     - 0.557 / 0.0 / 373
   * - xm1a
     - 0.662 / 5.0 / 120
     - 0.815 / 4.5 / 81
     - 0.467 / 4.9 / 116
     - 0.398 / 5.4 / 187
   * - xm2p
     - 0.163 / 15.0 / 231
     - 0.106 / 15.5 / 165
     - 0.208 / 14.6 / 221
     - 0.250 / 14.2 / 342
   * - xm3p
     - 0.325 / 0.2 / 110
     - 0.166 / 0.2 / 84
     - 0.116 / 0.2 / 104
     - 0.439 / 0.2 / 155
   * - xm4p
     - 0.432 / 0.1 / 110
     - 0.653 / 0.1 / 84
     - 0.362 / 0.1 / 104
     - 0.163 / 0.1 / 155
   * - xm5p
     - 0.276 / 5.0 / 110
     - 0.205 / 4.9 / 84
     - 0.243 / 4.7 / 104
     - 0.358 / 5.2 / 155
   * - xm6p
     - 0.924 / 1.7 / 192
     - 0.742 / 1.7 / 142
     - 0.751 / 1.7 / 169
     - 1.079 / 1.8 / 280
   * - xm7p
     - 0.644 / 5.5 / 192
     - 0.690 / 5.2 / 142
     - 0.613 / 5.6 / 169
     - 0.603 / 5.8 / 280
   * - xm8p
     - 0.820 / 3.9 / 90
     - 0.837 / 3.7 / 65
     - 0.802 / 3.9 / 78
     - 0.808 / 4.0 / 132
   * - xm9p
     - 0.749 / 5.9 / 439
     - 0.596 / 5.9 / 326
     - 0.562 / 5.9 / 389
     - 0.877 / 6.2 / 634
   * - xm10p
     - 0.693 / 6.9 / 349
     - 0.743 / 7.8 / 261
     - 0.658 / 7.4 / 310
     - 0.629 / 6.1 / 502
   * - xr1p
     - -- / 0.1 / --
     - -- / 0.1 / --
     - -- / 0.1 / --
     - -- / 0.1 / --
   * - xr2p
     - -- / 0.0 / --
     - -- / 0.0 / --
     - -- / 0.0 / --
     - -- / 0.0 / --
   * - total_uv
     - 208.3
     - 184.9
     - 222.3
     - 237.7

Integrated output noise by device, uV (total / flicker / thermal)

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - xm0
     - 0.0 / 0.0 / 0.0
     - 0.0 / 0.0 / 0.0
     - 0.0 / 0.0 / 0.0
     - 0.0 / 0.0 / 0.0
   * - xm1a
     - 44.7 / 9.2 / 43.7
     - 37.8 / 8.4 / 36.8
     - 47.6 / 9.5 / 46.7
     - 53.2 / 10.0 / 52.3
   * - xm2p
     - 77.8 / 36.0 / 68.9
     - 70.3 / 35.0 / 61.0
     - 82.1 / 37.4 / 73.1
     - 86.2 / 36.5 / 78.1
   * - xm3p
     - 8.7 / 4.1 / 7.7
     - 8.5 / 4.0 / 7.6
     - 9.6 / 3.4 / 9.0
     - 9.1 / 4.6 / 7.8
   * - xm4p
     - 7.0 / 0.3 / 7.0
     - 6.0 / 0.3 / 6.0
     - 7.2 / 0.3 / 7.2
     - 8.2 / 0.4 / 8.2
   * - xm5p
     - 44.9 / 8.9 / 44.0
     - 39.5 / 8.7 / 38.6
     - 46.8 / 9.1 / 45.9
     - 52.4 / 9.4 / 51.5
   * - xm6p
     - 26.2 / 1.5 / 26.1
     - 23.0 / 1.3 / 23.0
     - 28.2 / 1.5 / 28.2
     - 30.6 / 1.7 / 30.6
   * - xm7p
     - 47.2 / 18.5 / 43.4
     - 40.8 / 17.1 / 37.1
     - 51.1 / 17.9 / 47.8
     - 55.1 / 20.2 / 51.2
   * - xm8p
     - 39.5 / 16.5 / 35.8
     - 34.3 / 15.6 / 30.6
     - 42.3 / 16.0 / 39.1
     - 45.8 / 17.8 / 42.2
   * - xm9p
     - 48.8 / 2.7 / 48.8
     - 43.3 / 2.6 / 43.2
     - 52.4 / 2.8 / 52.3
     - 57.0 / 2.9 / 56.9
   * - xm10p
     - 52.8 / 21.4 / 48.3
     - 50.0 / 22.3 / 44.8
     - 58.6 / 22.4 / 54.1
     - 56.3 / 20.5 / 52.4
   * - xr1p
     - 4.9 / 0.0 / 4.9
     - 4.5 / 0.0 / 4.5
     - 5.2 / 0.0 / 5.2
     - 5.5 / 0.0 / 5.5
   * - xr2p
     - 3.8 / 0.0 / 3.8
     - 3.5 / 0.0 / 3.5
     - 4.3 / 0.0 / 4.3
     - 4.2 / 0.0 / 4.2
