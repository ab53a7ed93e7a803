# LIFSHA

LIFSHA is a 10-bit, 10 MS/s fully differential sample-and-hold amplifier on SKY130 for
the receive ADC of a wearable ultrasound patch. It takes 1.4 Vpp differential at the
pads, holds 1.0 Vpp differential into 1 pF per side within 0.5 mV 40 ns after the hold
edge, and wakes from power-down in under 1 us, because the patch powers the channel
only for each echo window.

The sampler is a flip-around network of four capacitors per pair (C1 = 10 and CD = 4
units of 0.2 pF per side), so the held value is Vin x C1/(C1 + CD) = 5/7 Vin. The
amplifier has three stages with reversed nested Miller compensation and one
feedforward transconductance: the output PMOS of each half is driven from the other
half's first-stage output, which matches its sign to the main path and cancels the
right-half-plane zero at no extra current. Every block is hand-written SPICE on
nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and sky130_fd_sc_hd cells.

```
            clk   pd
             |     |
        +----v-----v----+   ph1 ph1e ph2 (+ complements), pdi
        | lifsha_phases |----------------------------------+
        +---------------+                                  |
inp -[50]-+ lifsha_boot +-ap-+-|C1|-+ sp                   |
          +-------------+    |      |    +------------+    |
                             +-|CD|-+----+ lifsha_amp +----+--> outp, outn
         lifsha_sampler:  flip (ph2), CD clear and         |     (1 pF each)
         output short (ph1), all bootstrapped              |
inn -[50]-+ lifsha_boot +-an- ... mirror half   vcm ---+   |
                                                 +-----^------+
                                                 | lifsha_bias |<-- pd
                                                 +-------------+
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| inp, inn | input | 1.4 Vpp differential, common mode 0.9 V |
| outp, outn | output | held output, common mode vcm, 1 pF load per side |
| vcm | input | 0.9 V reference, draws no DC current |
| clk | input | 10 MHz, high samples, the falling edge is the hold edge |
| pd | input | power-down, high active, asynchronous |
| capture | output | the next stage's sampling phase, high in hold, falls at least 0.5 ns before ph2 falls and the outputs are shorted |

The ready output comes with the control logic, which is not built yet.

## Results

Figures from `signoff run signoff/lifsha.toml`, on the schematic (no layout is
extracted yet), worst over the corners tt, ss_cold, ss_hot and ff_hot. Settling
mismatch is over 20 fixed-seed samples at tt.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| function (held gain) | 0.7071 to 0.7214 | 0.71417 | ss_hot | func |
| settle (error at 40 ns) | at most 0.5 mV | 0.469 mV | ss_hot | settle |
| settle_mismatch | at most 0.5 mV | 0.020 mV | tt, 20 samples | settle |
| offset (sigma, reported only) | none | 2.76 mV | tt, 20 samples | settle |
| phase_margin | at least 55 deg | 56.9 deg | ff_hot | pm |
| cm_phase_margin | at least 45 deg | 129.4 deg | tt | pm |
| bias_start | at most 500 ns | 174 ns | ss_cold | startup |
| sfdr | at least 64 dB | 68.1 dB | ss_hot | sfdr |
| sfdr_stretch (tt) | at least 70 dB | 84.0 dB | tt | sfdr |
| wake_up (latest of four release phases) | at most 1000 ns | 540 ns | ss_cold | wake |
| pd_current | at most 1 uA | 0.0097 uA | ff_hot | pd |
| power (tt) | at most 4.0 mW | 3.82 mW | tt | power |
| noise (estimate) | at most 250 uV | 268 uV, not met | ff_hot | noise |
| phase_nonoverlap | at least 0.5 ns | 0.67 ns | ff_hot | phases |
| phase_advance | at least 0.3 ns | 0.54 ns | ff_hot | phases |
| boot_ron | at most 60 ohm | 53.5 ohm | ss_hot | track |
| flip_ron | at most 150 ohm | 132 ohm | ss_hot | track |

The model, logic and flow rows have no bench yet.

Open rows and parts that are not built yet are listed in `signoff/pending`, which
`make test` prints. Each block's shortest bench was also run once at the crossings of
the ranges (fast and hot at 1.62 V, passives against transistors) with
`crossings/lifsha_crossings.toml`, outside CI, and met every row there
(`runs/crossings.rst`).

## Use

```
make sim     # func and sfdr at typical, with their figures
make test    # unit tests, signoff run on every configuration, pending list, bench times
```

`.ci/run` installs the Debian packages it needs (tcl8.6, tcllib, make) and calls
`make test`.

## Tools

- `signoff` is the project's sign-off and is needed to run the benches. Its last line
  is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is listed in `signoff/pending`.
- ngspice 45, driven by `signoff`, with the kit under `$PDK_ROOT`.
- tclsh 8.6 with tcllib (math::fourier, tcltest) for the measurement scripts in
  `meas/` and their tests in `tests/`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, lifsha.spice on top |
| benches/ | ngspice decks, one for each bench |
| meas/ | Tcl measurement scripts |
| tests/ | unit tests of the scripts, planted faults |
| signoff/ | configuration, the copied limits, the pending list |
| doc/ | design review and failure notes |
| crossings/ | configuration of the crossing runs, outside CI |
| runs/ | crossing results and attempts on rows that are still open |
