LIFSHA sampler, charge ratio of each half from the charge it holds

.param vinlow = 0.6
.param vinhigh = 1.2
.param delta = 0.02
.param holdlow = {(5*vinlow + 2*0.9)/7}
.param holdhigh = {(5*vinhigh + 2*0.9)/7}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.3

* PHASES
* Cycles of 100 ns as in the track bench. ph1e falls at 99.0 ns + k*100 ns, ph1 0.5 ns
* later, and ph2 rises 1 ns after that, so hold k runs from 100.7 to 149.5 ns + k*100 ns.
vph1 ph1 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.8n 100n)
vph1e ph1e 0 pulse(0 {vdd} 50.5n 0.2n 0.2n 48.3n 100n)
vph2 ph2 0 pulse({vdd} 0 49.5n 0.2n 0.2n 51.0n 100n)
vpd pd 0 0
bph1b ph1b 0 v = v(vdd) - v(ph1)
bph1eb ph1eb 0 v = v(vdd) - v(ph1e)
bph2b ph2b 0 v = v(vdd) - v(ph2)
bpdb pdb 0 v = v(vdd) - v(pd)

* INPUTS, 50 ohm
* Samples 0 to 2 take vinlow on the p side and vinhigh on the n side, samples 3 and 4 the
* reverse. The levels change in hold, with the input switches open.
vsourcep sourcep 0 pwl(0 {vinlow} 325n {vinlow} 325.2n {vinhigh})
vsourcen sourcen 0 pwl(0 {vinhigh} 325n {vinhigh} 325.2n {vinlow})
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* OUTPUTS, 10 ohm
* Holds 1 and 2 force the ideal held level of the first input minus and plus delta, holds
* 3 and 4 those of the second. Each level is set in the sampling phase ahead of its hold,
* while the output short is closed, so it is settled when the flip switches close.
vforcep forcep 0 pwl(0 {holdlow-delta} 275n {holdlow-delta} 275.2n {holdlow+delta}
+ 375n {holdlow+delta} 375.2n {holdhigh-delta} 475n {holdhigh-delta} 475.2n {holdhigh+delta})
vforcen forcen 0 pwl(0 {holdhigh-delta} 275n {holdhigh-delta} 275.2n {holdhigh+delta}
+ 375n {holdhigh+delta} 375.2n {holdlow-delta} 475n {holdlow-delta} 475.2n {holdlow+delta})
rforcep forcep outp 10
rforcen forcen outn 10

* DEVICES UNDER TEST
* Nothing from the bench touches sp or sn. In hold they float on the capacitors, the
* bottom-plate switch off and ngspice's gmin (1e-12 S) beside its drain junction, which
* moves them by about 5 uV in a hold, the same at both forced levels.
xbootp vdd 0 inp ap ph1 ph1b pd pdb lifsha_boot
xbootn vdd 0 inn an ph1 ph1b pd pdb lifsha_boot
xsampler vdd 0 ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pd pdb lifsha_sampler

.save v(ap) v(an) v(sp) v(sn) v(outp) v(outn) v(vcmi)

.control
set num_threads=1
* A 20 ps step gives either ratio within 1e-6 of a 5 ps step, and 50 ps is 1e-5 off.
tran 20p 550n 0 20p
linearize

let failed = 0
let grid = 20e-12

* SAMPLED INPUTS AND HELD SUMMING NODES
* The input is read 0.1 ns before ph1e falls, the summing node against vcmi at the same
* instant and again 0.5 ns before ph2 falls.
let errorp = v(sp) - v(vcmi)
let errorn = v(sn) - v(vcmi)
let inputp = vector(5)
let inputn = vector(5)
let outputp = vector(5)
let outputn = vector(5)
let heldp = vector(5)
let heldn = vector(5)
let k = 1
while k <= 4
  let i = floor((98.9 + 100*k)*1e-9/grid + 0.5)
  let j = floor((149 + 100*k)*1e-9/grid + 0.5)
  if abs(errorp[i]) + abs(errorn[i]) > 1e-3
    echo "error: summing node not at vcmi before sample $&k"
    let failed = 1
  end
  let inputp[k] = v(ap)[i]
  let inputn[k] = v(an)[i]
  let outputp[k] = v(outp)[j]
  let outputn[k] = v(outn)[j]
  let heldp[k] = errorp[j]
  let heldn[k] = errorn[j]
  let k = k + 1
end

* OUTPUT THAT RETURNS THE SUMMING NODE TO ITS SAMPLED LEVEL
* Interpolated between the two forced levels of each input. The slope is the share of
* the summing node's capacitance that the plates make up, so near 1.
let slopep1 = (heldp[2] - heldp[1])/(outputp[2] - outputp[1])
let slopep2 = (heldp[4] - heldp[3])/(outputp[4] - outputp[3])
let slopen1 = (heldn[2] - heldn[1])/(outputn[2] - outputn[1])
let slopen2 = (heldn[4] - heldn[3])/(outputn[4] - outputn[3])
let slopes = vector(4)
let slopes[0] = slopep1
let slopes[1] = slopep2
let slopes[2] = slopen1
let slopes[3] = slopen2
if (vecmin(slopes) < 0.5) + (vecmax(slopes) > 1.01) > 0
  echo "error: summing node does not follow the forced output"
  let failed = 1
end
let zerop1 = outputp[1] - heldp[1]/slopep1
let zerop2 = outputp[3] - heldp[3]/slopep2
let zeron1 = outputn[1] - heldn[1]/slopen1
let zeron2 = outputn[3] - heldn[3]/slopen2
if abs(zerop1 - outputp[1]) + abs(zerop2 - outputp[3]) + abs(zeron1 - outputn[1]) + abs(zeron2 - outputn[3]) > 0.2
  echo "error: held level far outside the forced levels"
  let failed = 1
end

* RATIO
* The difference of two input levels cancels the bottom-plate switch's charge. Its
* signal-dependent part, with the 0.2 ns edge of ph1e, still puts the schematic about
* 4e-5 below 5/7.
let stepp = inputp[3] - inputp[1]
let stepn = inputn[3] - inputn[1]
if (abs(stepp) < 0.5) + (abs(stepn) < 0.5) > 0
  echo "error: input levels not sampled"
  let failed = 1
end
let ratio_p = (zerop2 - zerop1)/stepp
let ratio_n = (zeron2 - zeron1)/stepn
let ratio_pn_diff_pct = 100*(ratio_p - ratio_n)/(5/7)
if (ratio_p < 0.6) + (ratio_p > 0.8) + (ratio_n < 0.6) + (ratio_n > 0.8) > 0
  echo "error: ratio out of range"
  let failed = 1
end

if failed > 0
  quit 1
end
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_pn_diff_pct = $&ratio_pn_diff_pct"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
