LIFSHA drawn bootstrapped switches, on-resistance over their input ranges

* SUPPLIES
vsupply vdd 0 {vdd}

* PHASES
* Cycles of 100 ns, ph1 high from 50.7 ns to 99.5 ns of each, as the phase generator
* gives them. pd stays low.
vph1 ph1 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.8n 100n)
vpd pd 0 0
bph1b ph1b 0 v = v(vdd) - v(ph1)
bpdb pdb 0 v = v(vdd) - v(pd)

* INPUTS, 50 ohm
* One dc level a cycle, each set 40 ns before its cycle's ph1 rises: 0.55 to 1.25 V for
* the input switch, the pad's range, and 0.65 to 1.15 V for the others, the output's.
vwide wide 0 pwl(0 0.55 110n 0.55 110.2n 0.725 210n 0.725 210.2n 0.9 310n 0.9
+ 310.2n 1.075 410n 1.075 410.2n 1.25)
vnarrow narrow 0 pwl(0 0.65 110n 0.65 110.2n 0.775 210n 0.775 210.2n 0.9 310n 0.9
+ 310.2n 1.025 410n 1.025 410.2n 1.15)
rinput wide ininput 50
rflip narrow inflip 50
rclear narrow inclear 50

* LOADS AND TEST CURRENT
* The plates each switch drives in the SHA, and 100 uA into them from 70 ns to 95 ns of
* each cycle.
xloadinput outinput 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10
xloadflip outflip 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10
xloadclear outclear 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4
itestinput 0 outinput pulse(0 100u 70n 1n 1n 24n 100n)
itestflip 0 outflip pulse(0 100u 70n 1n 1n 24n 100n)
itestclear 0 outclear pulse(0 100u 70n 1n 1n 24n 100n)

xinput vdd 0 ininput outinput ph1 ph1b pd pdb lifsha_boot
xflip vdd 0 inflip outflip ph1 ph1b pd pdb lifsha_boot_flip
xclear vdd 0 inclear outclear ph1 ph1b pd pdb lifsha_boot_clear

.save v(ininput) v(outinput) v(inflip) v(outflip) v(inclear) v(outclear)

.control
set num_threads=1
tran 0.1n 500n 0 0.1n
linearize

* Values are read off a uniform 0.1 ns grid, at 94 ns of each cycle.
let failed = 0
let current = 100e-6
let grid = 0.1e-9
foreach cell input flip clear
  let drop = v(out$cell) - v(in$cell)
  let worst = 0
  let k = 0
  while k <= 4
    let i = floor((94 + 100*k)*1e-9/grid + 0.5)
    let level = v(in$cell)[i]
    let r = drop[i]/current
    if r > 0
      echo "$cell at $&level V: $&r ohm"
    else
      echo "error: no drop across the $cell switch in cycle $&k"
      let failed = 1
    end
    if r > worst
      let worst = r
    end
    let k = k + 1
  end
  let {$cell}_worst = worst
end

if failed > 0
  quit 1
end
echo "ron_max_ohm = $&input_worst"
echo "flip_ron_max_ohm = $&flip_worst"
echo "clear_ron_max_ohm = $&clear_worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
