LIFSHA input switches and sampler, tracking and switch resistance

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6 $ top of its range, worst for the bottom-plate switch

* PHASES
* Cycles of 100 ns. Sampling ends at 99.1 ns + k*100 ns (ph1e), ph1 falls 0.5 ns later and
* ph2 rises 1 ns after that. pd from 1410 ns forces ph1 = ph1e = 1 and ph2 = 0, as the
* phase generator does.
vph1raw ph1raw 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.8n 100n)
vph1eraw ph1eraw 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.3n 100n)
vph2raw ph2raw 0 pulse({vdd} 0 49.5n 0.2n 0.2n 51.0n 100n)
vpd pd 0 pwl(0 0 1410n 0 1410.2n {vdd})
bph1 ph1 0 v = max(v(ph1raw), v(pd))
bph1e ph1e 0 v = max(v(ph1eraw), v(pd))
bph2 ph2 0 v = min(v(ph2raw), v(vdd) - v(pd))
bph1b ph1b 0 v = v(vdd) - v(ph1)
bph1eb ph1eb 0 v = v(vdd) - v(ph1e)
bph2b ph2b 0 v = v(vdd) - v(ph2)
bpdb pdb 0 v = v(vdd) - v(pd)

* INPUTS, 50 ohm
* Cycles 1 to 5 hold dc levels for the switch resistance, then a 4.53125 MHz sine of
* 0.7 Vpp a side runs from 610 ns to 1400 ns.
vlevelp levelp 0 pwl(0n 0 110n 0 110.2n -0.35 210n -0.35 210.2n -0.175 310n -0.175 310.2n 0 410n 0 410.2n 0.175 510n 0.175 510.2n 0.35 610n 0.35 610.2n 0)
vleveln leveln 0 pwl(0n 0 110n 0 110.2n 0.35 210n 0.35 210.2n 0.175 310n 0.175 310.2n 0 410n 0 410.2n -0.175 510n -0.175 510.2n -0.35 610n -0.35 610.2n 0)
vsine sine 0 sin(0 0.35 4.53125meg 610n)
vwindow window 0 pwl(0 1 1400n 1 1401n 0)
bsourcep sourcep 0 v = 0.9 + v(levelp) + v(sine)*v(window)
bsourcen sourcen 0 v = 0.9 + v(leveln) - v(sine)*v(window)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* OUTPUTS
* No amplifier here. The outputs are forced, equal on both sides, stepping over 0.65 to
* 1.15 V in the hold phases of cycles 1 to 5.
voutp outp 0 pwl(0n 0.9 160n 0.9 160.2n 0.65 260n 0.65 260.2n 0.775 360n 0.775 360.2n 0.9 460n 0.9 460.2n 1.025 560n 1.025 560.2n 1.15 660n 1.15 660.2n 0.9)
voutn outn 0 pwl(0n 0.9 160n 0.9 160.2n 0.65 260n 0.65 260.2n 0.775 360n 0.775 360.2n 0.9 460n 0.9 460.2n 1.025 560n 1.025 560.2n 1.15 660n 1.15 660.2n 0.9)

* TEST CURRENTS
* 100 uA into the plates, late in ph1 (input and bottom-plate switches) and late in ph2
* (flip switches of ap and an) of cycles 1 to 5.
isample 0 ap pwl(0 0 170n 0 171n 100u 195n 100u 196n 0 270n 0 271n 100u 295n 100u 296n 0 370n 0 371n 100u 395n 100u 396n 0 470n 0 471n 100u 495n 100u 496n 0 570n 0 571n 100u 595n 100u 596n 0)
isamplen 0 an pwl(0 0 170n 0 171n 100u 195n 100u 196n 0 270n 0 271n 100u 295n 100u 296n 0 370n 0 371n 100u 395n 100u 396n 0 470n 0 471n 100u 495n 100u 496n 0 570n 0 571n 100u 595n 100u 596n 0)
ibottomp 0 sp pwl(0 0 170n 0 171n 100u 195n 100u 196n 0 270n 0 271n 100u 295n 100u 296n 0 370n 0 371n 100u 395n 100u 396n 0 470n 0 471n 100u 495n 100u 496n 0 570n 0 571n 100u 595n 100u 596n 0)
ibottomn 0 sn pwl(0 0 170n 0 171n 100u 195n 100u 196n 0 270n 0 271n 100u 295n 100u 296n 0 370n 0 371n 100u 395n 100u 396n 0 470n 0 471n 100u 495n 100u 496n 0 570n 0 571n 100u 595n 100u 596n 0)
iflipap 0 ap pwl(0 0 220n 0 221n 100u 245n 100u 246n 0 320n 0 321n 100u 345n 100u 346n 0 420n 0 421n 100u 445n 100u 446n 0 520n 0 521n 100u 545n 100u 546n 0 620n 0 621n 100u 645n 100u 646n 0)
iflipan 0 an pwl(0 0 220n 0 221n 100u 245n 100u 246n 0 320n 0 321n 100u 345n 100u 346n 0 420n 0 421n 100u 445n 100u 446n 0 520n 0 521n 100u 545n 100u 546n 0 620n 0 621n 100u 645n 100u 646n 0)

* DEVICES UNDER TEST
xbootp vdd 0 inp ap ph1 ph1b pd pdb lifsha_boot
xbootn vdd 0 inn an ph1 ph1b pd pdb lifsha_boot
xsampler vdd 0 ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pd pdb lifsha_sampler

.save v(vdd) v(ph1e) v(inp) v(inn) v(ap) v(an) v(sp) v(sn) v(sourcep) v(sourcen) v(vcmi)
+ v(outp) v(outn) i(vsupply)

.control
set num_threads=1
tran 0.1n 3410n 0 0.1n
linearize

* Values are read off a uniform 0.1 ns grid. Every time the bench samples at sits on it.
let failed = 0
let current = 100e-6
let grid = 0.1e-9

* INPUT AND BOTTOM-PLATE SWITCHES, cycles 1 to 5
let dropap = v(ap) - v(inp)
let dropan = v(an) - v(inn)
let dropsp = v(sp) - v(vcmi)
let dropsn = v(sn) - v(vcmi)
let bootworst = 0
let bottomworst = 0
let k = 1
while k <= 5
  let i = floor((94 + 100*k)*1e-9/grid + 0.5)
  let r1 = dropap[i]/current
  let r2 = dropan[i]/current
  let r3 = dropsp[i]/current
  let r4 = dropsn[i]/current
  if (r1 <= 0) + (r2 <= 0) + (r3 <= 0) + (r4 <= 0) > 0
    echo "error: no drop across a switch in cycle $&k"
    let failed = 1
  end
  if r1 > bootworst
    let bootworst = r1
  end
  if r2 > bootworst
    let bootworst = r2
  end
  if r3 > bottomworst
    let bottomworst = r3
  end
  if r4 > bottomworst
    let bottomworst = r4
  end
  let k = k + 1
end

* FLIP SWITCHES OF AP AND AN, hold phases of cycles 1 to 5
let dropfap = v(ap) - v(outp)
let dropfan = v(an) - v(outn)
let flipworst = 0
let k = 1
while k <= 5
  let i = floor((144 + 100*k)*1e-9/grid + 0.5)
  let r1 = dropfap[i]/current
  let r2 = dropfan[i]/current
  if (r1 <= 0) + (r2 <= 0) > 0
    echo "error: no drop across a flip switch in cycle $&k"
    let failed = 1
  end
  if r1 > flipworst
    let flipworst = r1
  end
  if r2 > flipworst
    let flipworst = r2
  end
  let k = k + 1
end

* TRACKING
* Read at the start of each ph1e fall (99.0 ns + k*100 ns, cycles 6 to 13), before the
* bottom-plate switch releases its channel charge, which is common mode.
let errp = v(ap) - v(sp) - v(sourcep) + v(vcmi)
let errn = v(an) - v(sn) - v(sourcen) + v(vcmi)
let trackworst = 0
let k = 6
while k <= 13
  let i = floor((99 + 100*k)*1e-9/grid + 0.5)
  if v(ph1e)[i] < 0.99*v(vdd)[i]
    echo "error: ph1e not high at sampling edge $&k"
    let failed = 1
  end
  let e1 = abs(errp[i])
  let e2 = abs(errn[i])
  if e1 > trackworst
    let trackworst = e1
  end
  if e2 > trackworst
    let trackworst = e2
  end
  let k = k + 1
end
if trackworst > 0.1
  echo "error: sampled voltage off by more than 100 mV"
  let failed = 1
end

* POWER-DOWN SUPPLY, last 100 ns of a 2 us power-down
let first = floor(3310e-9/grid + 0.5)
let last = floor(3410e-9/grid + 0.5) - 1
let ipd = -mean(i(vsupply)[first,last])
if (ipd <= 0) + (ipd > 1e-5) > 0
  echo "error: power-down current out of range"
  let failed = 1
end

if failed > 0
  quit 1
end
let trackmv = 1e3*trackworst
let pdna = 1e9*ipd
echo "boot_ron_max_ohm = $&bootworst"
echo "bottom_ron_max_ohm = $&bottomworst"
echo "flip_ron_max_ohm = $&flipworst"
echo "track_err_mv = $&trackmv"
echo "pd_current_na = $&pdna"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
