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
right-half-plane zero at no extra current. The local common-mode loads of stages 1 and
2 sense through resistor pairs, and the switched-capacitor CMFB takes its reference from
a fifth-scale replica of the output stage. Every block is hand-written SPICE on
nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and sky130_fd_sc_hd cells. The
signal path is drawn by three Magic Tcl scripts: the amplifier core, the sampler with
its capacitor array and its flip, clear and short switches, and the bootstrapped switch
in its three sizes. Every row below runs on their extracted netlists, the amplifier's
with parallel fingers merged (`runs/extraction.rst`).

![The drawn amplifier core](doc/lifsha_amp_layout.png)

![The drawn sampler](doc/lifsha_sampler_layout.png)

```
            clk   pd
             |     |
        +----v-----v----+   ph1 ph1e ph2 (+ complements), pdi, capture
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
| ready | output | high in every hold from the first settled one after a pd release; low in power-down and while the bias is not running |

ready comes from lifsha_ctrl (rtl/lifsha_ctrl.sv), which counts six hold edges from the
later of the pd release and the bias flag, two of them in a synchroniser. It is
synthesised to sky130_fd_sc_hd cells at build time and simulated as transistors in
every full-SHA bench. The power-down and wake-up sequence is in `doc/datasheet.rst`.

## Results

Figures from `signoff run signoff/lifsha.toml` in the clean-clone run of `.ci/run`
at 8db4723, recorded in `doc/datasheet.rst`, worst over the corners tt, ss_cold, ss_hot
and ff_hot. "Extracted signal path" means the input switches and the sampler as signoff's
extraction of their drawn cells and lifsha_amp as its merged extraction (capacitance
only), with lifsha_ctrl as its synthesised cells and the phase generator and the bias as
schematics. The phase generator's kit cells are simulated as the kit's transistor
netlists, without junction areas or wiring, so the hold phase starts earlier than with
the drawn cells, and settle at ss_cold, the corner with the least margin, reads low.
Mismatch rows are over 20 fixed-seed samples at tt. At ss_cold a mismatch sample can miss
settle's 0.5 mV at 40 ns. The phase generator's and the bias's rows do not involve the
drawn cells, and the model, logic and flow rows name their own source.

| row | limit | worst | where | source | bench |
|---|---|---|---|---|---|
| function (held gain) | 0.7071 to 0.7214 | 0.71416 to 0.71431 | ff_hot to ss_cold | extracted signal path | func |
| settle (error at 40 ns) | at most 0.5 mV | 0.168 mV | ss_cold | extracted signal path | settle |
| settle_mismatch | at most 0.5 mV | 0.096 mV | tt, 20 samples | extracted signal path | settle |
| offset (sigma, reported only) | none | 4.64 mV | tt, 20 samples | extracted signal path | settle |
| phase_margin (worse of the input and output breaks) | at least 55 deg | 64.4 deg | ss_hot | extracted signal path | pm |
| cm_phase_margin | at least 45 deg | 103.1 deg | ss_hot | extracted signal path | pm |
| bias_start | at most 500 ns | 152 ns | ss_cold | schematic | startup |
| sfdr | at least 64 dB | 78.6 dB | ss_cold | extracted signal path | sfdr |
| sfdr_stretch (tt) | at least 70 dB | 89.4 dB | tt | extracted signal path | sfdr |
| wake_up (to the first hold marked by ready, latest of four release phases) | at most 1000 ns | 715 ns | ss_cold, ss_hot | extracted signal path | wake |
| wake_common_mode (at that hold) | at most 15 mV | 6.7 mV | ss_hot | extracted signal path | wake |
| pd_current | at most 1 uA | 0.018 uA | ff_hot | extracted signal path | pd |
| power (tt) | at most 4.0 mW | 3.79 mW | tt | extracted signal path | power |
| noise (estimate) | at most 250 uV | 221 uV (`runs/noise_budget.rst`) | ff_hot | extracted signal path | noise |
| output_cm (held common mode) | at most 15 mV | 8.7 mV | ss_cold | extracted signal path | func |
| load_conductance (o1 and o2) | above 0 | 17.8 uS | ss_hot | extracted signal path | pm |
| load_conductance_mismatch | above 0 | 21.2 uS | tt, 20 samples | extracted signal path | pm |
| capture_error (switched 1 pF next stage) | at most 0.5 mV | 0.248 mV | ss_hot | extracted signal path | capture |
| capture_lead | at least 0.5 ns | 0.73 ns | ff_hot | schematic | phases |
| phase_nonoverlap | at least 0.5 ns | 0.67 ns | ff_hot | schematic | phases |
| phase_advance | at least 0.3 ns | 0.54 ns | ff_hot | schematic | phases |
| boot_ron | at most 60 ohm | 57.0 ohm | ss_hot | extracted switches | track |
| flip_ron | at most 150 ohm | 125 ohm | ss_hot | extracted switches | track |
| model_agreement (tt) | at most 3 dB | 0.24 dB | tt | model and extracted signal path | model |
| model_sndr (tt, stretch) | at least 60 dB | 65.4 dB | tt | model | model |
| model_sfdr_long (4096 points, with noise) | at least 64 dB | 87.0 dB | ff_hot | model | model_long |
| logic_bench | 0 failures | 0 | - | RTL and model in Icarus | logic |
| logic_reset | 0 unknown outputs | 0 | - | RTL and cells in Icarus | logic |
| flow_setup | at least 0 ns | 8.74 ns | slow and fast | routed lifsha_ctrl | flow |
| flow_hold | at least 0 ns | 0.125 ns | slow and fast | routed lifsha_ctrl | flow |
| flow_route | 0 violations | 0 | - | routed lifsha_ctrl | flow |

The model's gap is read against a transistor record at reltol 1e-4 with breakpoints
through the sampling edge, which resolves the circuit's own harmonics. The sfdr row runs
at the configuration's 1e-3 without them and reads the simulator's floor at the sampling
edge, far above its limit (`runs/ci_time.rst`). The model's attempts are in
`runs/attempts.rst`. The planted slip of a third of the bootstrap capacitor is caught by
boot_ron but not by model_sfdr_long. The tail source drawn at a third of its width is the
slip that the model catches (`runs/faults.rst`).

The drawn core is judged on its own by `signoff run signoff/lifsha_amp.toml`: zero
DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and the
hold-loop phase margin on the extracted core, with the sampler and the switches of its
bench as schematics (65.2 deg at ss_hot, at least 55; phase_margin above, on the whole
extracted path, reads 64.4 deg). The core measures 173.3 by 304.9 um, 0.053 mm².

The sampler and the bootstrapped switch are judged in the same way, each on a bench of
its own, by `signoff/lifsha_sampler.toml` and `signoff/lifsha_boot.toml`, both SIGNOFF
PASS in the same run. The sampler's charge ratio C1/(C1 + CD), read on its extraction
by `benches/ratio.sp`, is 0.714340 to 0.714356 for the p half and 0.714435 to 0.714479
for the n half over the corners, within the row's 0.1% of 5/7 = 0.714286. The drawn
input switch reads at most 57.1 ohm over 0.55 to 1.25 V (at most 60), the flip switch
124.5 ohm over 0.65 to 1.15 V (at most 150) and the clear switch 788 ohm over the same
range (at most 3000), all at ss_hot (`benches/boot.sp`). The sampler measures 183.8 by
182.0 um, the input switch 36.4 by 33.8 um. Each configuration also plants a slip in its drawing and
sees it caught (`runs/faults.rst`).

Open rows and parts that are not built yet are listed in `signoff/pending`, which
`make test` prints. Each block's shortest bench was also run once at the crossings of
the ranges (fast and hot at 1.62 V, passives against transistors) with
`crossings/lifsha_crossings.toml`, outside CI (`runs/crossings.rst`).

## MDAC mode

Beyond the specification, the SHA drives lifsha_mdac (`spice/lifsha_mdac.spice`), a
1.5-bit first pipeline stage, so that the two form the front end of the patch's ADC. The
MDAC samples the SHA's held output on Cs = Cf = 0.5 pF per side while capture is high,
decides it against plus and minus Vref/4 with two dynamic comparators
(`spice/lifsha_comp.spice`), and while the clock is high amplifies it to
Vres = 2 Vin - D Vref with lifsha_amp_mdac, the SHA's amplifier with Cm1 at 9 units,
written from the SHA's netlist at build time. Its pins, timing and figures are in
`doc/datasheet.rst`.

```
 clk, pd --> lifsha (the SHA) --outp, outn--> lifsha_mdac --resp, resn--> next stage
                  |                             ^   |  |       (0.5 pF, on rescapture)
                  +------------capture----------+   |  +--> hi, lo (digital correction)
                                    vrefp, vrefn ---+
```

Figures from `signoff run signoff/lifsha_mdac.toml` in the clean-clone run of `.ci/run`
at 8e1d262, whose `signoff/lifsha.toml` figures are those above to the digits shown,
worst over the four corners: the SHA as its extracted signal path, the MDAC as a
schematic with its switches as their extraction. These rows are the project's own and are not in
the locked limits.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| residue_error (front end, common offset removed) | at most 0.98 mV | 0.238 mV | ss_hot | frontend |
| residue_range (offset included) | at most 0.5 V | 0.4984 V | ss_cold | frontend |
| sha_settle_loaded (settle's pattern, MDAC as the load) | at most 0.5 mV | 0.175 mV | ss_cold | frontend |
| mdac_power (tt) | at most 4.0 mW | 3.57 mW | tt | frontend |
| mdac_residue_error (MDAC alone) | at most 0.98 mV | 0.313 mV | tt | mdac |
| mdac_residue_error_mismatch | at most 0.98 mV | 0.530 mV | tt, 20 samples | mdac |
| comparator_offset | at most 62 mV | 17.9 mV | tt, 20 samples | comp |
| mdac_phase_margin (worse of the input and output breaks) | at least 55 deg | 71.1 deg | ss_hot | mdac_pm |
| mdac_noise (estimate, at the MDAC's input) | at most 250 uV | 195 uV | ff_hot | mdac_noise |
| mdac_pd_current | at most 1 uA | 0.0091 uA | ff_hot | mdac_pd |

The planted slip of the mode, the sub-DAC's references crossed on one side
(`tests/faults/mdac_refs_crossed.patch`), fails mdac_residue_error.

## Use

```
make layout      # draws the switches, the sampler and the amplifier core, build/gds/, and
                 # extracts the core with parallel fingers merged,
                 # build/extracted_merged/lifsha_amp.spice
make ctrl        # synthesises lifsha_ctrl, build/spice/lifsha_ctrl.spice for the benches
make amp-mdac    # writes the MDAC's amplifier from the SHA's, build/spice/lifsha_amp_mdac.spice
make sim         # func and sfdr at typical, with their figures
make flow        # lifsha_ctrl through the stock OpenROAD flow, with its slacks
make test        # layout, logic netlist, MDAC amplifier, unit tests, signoff run on every
                 # configuration (the drawn blocks' and the MDAC mode's beside the whole
                 # SHA's, at the lowest priority),
                 # pending list, CPU time of every bench and of the whole run
make layout-png  # the layout pictures in doc/ from the built GDS
make plots       # the datasheet's curves from the last signoff runs (needs gnuplot)
```

`.ci/run` installs the Debian packages it needs (tcl8.6, tcllib, make), checks that the
machine's tools are on PATH, and calls `make test`.

## Tools

- `signoff` is the project's sign-off and is needed to run the benches. Its last line
  is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is listed in `signoff/pending`.
- ngspice 45, driven by `signoff`, with the kit under `$PDK_ROOT`.
- Magic, which draws the cells from `layout/` with the kit's device generators, and
  which `signoff` also uses with Netgen and KLayout for DRC, LVS and extraction.
- tclsh 8.6 with tcllib (math::fourier, tcltest) for the measurement scripts in
  `meas/` and their tests in `tests/`.
- `$PYTHON_EXE` with the klayout module, only for `make layout-png`.
- Yosys (with its built-in read_slang) for lifsha_ctrl's netlist, Icarus Verilog 13
  for the model and the logic benches, and the stock OpenROAD flow in `$FLOW_HOME`
  (platform sky130hd) for `make flow`.
- gnuplot, only for `make plots`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, lifsha.spice on top of the SHA and lifsha_mdac.spice of the MDAC mode |
| rtl/ | lifsha_ctrl, the ready logic |
| model/ | the real-number SystemVerilog model and its fitting bench |
| tb/ | the logic bench around the model and the reset test, in Icarus |
| flow/ | the OpenROAD flow configuration, constraints and script for lifsha_ctrl |
| scripts/ | make recipes, the logic netlist writer, the plot script |
| layout/ | Magic Tcl scripts of the amplifier core, the sampler and the bootstrapped switch, each with its table of sizes |
| benches/ | ngspice decks, one for each bench |
| meas/ | Tcl measurement scripts |
| tests/ | unit tests of the scripts, planted faults |
| signoff/ | configurations, the copied limits, the pending list |
| doc/ | datasheet, design review, failure notes, the plots and the layout picture |
| crossings/ | configuration of the crossing runs, outside CI |
| runs/ | crossing results, attempts on rows and targets that resisted, planted faults, the noise budget by device |
