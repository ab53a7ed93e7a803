* model track: input switch on-resistance over the input range, and the sampled capacitance
.include spice/lifsha_boot.spice
.include spice/lifsha_sampler.spice
.include spice/lifsha_phases.spice

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6

* PHASES from the phase generator; clk high samples, in cycles of 100 ns
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 50
vpd pd 0 0
xphases vdd 0 clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture lifsha_phases

* INPUTS, 50 ohm
* Level k (k = 1 to 15) is set in the hold before sampling phase k, at 100k ns: inp steps
* from 0.55 V to 1.25 V by 50 mV, and inn is its mirror about 0.9 V. Sampling phase 16 is at
* 0.9 V with a 20 mV step on inp at 1615 ns for the sampled capacitance.
vsourcep sourcep 0 pwl(0 0.9 55n 0.9 55.2n 0.55 155n 0.55 155.2n 0.6 255n 0.6 255.2n 0.65
+ 355n 0.65 355.2n 0.7 455n 0.7 455.2n 0.75 555n 0.75 555.2n 0.8 655n 0.8 655.2n 0.85
+ 755n 0.85 755.2n 0.9 855n 0.9 855.2n 0.95 955n 0.95 955.2n 1.0 1055n 1.0 1055.2n 1.05
+ 1155n 1.05 1155.2n 1.1 1255n 1.1 1255.2n 1.15 1355n 1.15 1355.2n 1.2 1455n 1.2 1455.2n 1.25
+ 1555n 1.25 1555.2n 0.9 1615n 0.9 1615.1n 0.92)
vsourcen sourcen 0 pwl(0 0.9 55n 0.9 55.2n 1.25 155n 1.25 155.2n 1.2 255n 1.2 255.2n 1.15
+ 355n 1.15 355.2n 1.1 455n 1.1 455.2n 1.05 555n 1.05 555.2n 1.0 655n 1.0 655.2n 0.95
+ 755n 0.95 755.2n 0.9 855n 0.9 855.2n 0.85 955n 0.85 955.2n 0.8 1055n 0.8 1055.2n 0.75
+ 1155n 0.75 1155.2n 0.7 1255n 0.7 1255.2n 0.65 1355n 0.65 1355.2n 0.6 1455n 0.6 1455.2n 0.55
+ 1555n 0.55 1555.2n 0.9)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* OUTPUTS forced to vcm, as the shorted amplifier holds them in sampling
voutp outp 0 0.9
voutn outn 0 0.9

* TEST CURRENTS
* 100 uA into each top and bottom plate from 20 ns to 45 ns of sampling phases 1 to 15
.param on=20n off=45n
isamplep 0 ap pulse(0 100u {100n+on} 1n 1n {off-on-1n} 100n 15)
isamplen 0 an pulse(0 100u {100n+on} 1n 1n {off-on-1n} 100n 15)
ibottomp 0 sp pulse(0 100u {100n+on} 1n 1n {off-on-1n} 100n 15)
ibottomn 0 sn pulse(0 100u {100n+on} 1n 1n {off-on-1n} 100n 15)

* DEVICES UNDER TEST, the input switches as the top level places them
xbootp vdd 0 inp ap ph1 ph1b pdi pdib lifsha_boot
xbootn vdd 0 inn an ph1 ph1b pdi pdib lifsha_boot
xsampler vdd 0 ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib lifsha_sampler
ctopp ap 0 15f
ctopn an 0 15f
csump sp 0 10f
csumn sn 0 10f

.save v(ph1e) v(inp) v(inn) v(ap) v(an) v(sp) v(sn) v(vcmi) i(vsourcep)

.control
set num_threads=1
tran 1n 1650n

* SAMPLED CAPACITANCE: the charge that a 20 mV step draws from the source within 30 ns,
* integrated over the simulator's own time points before they are put on a grid
let failed = 0
let charge = 0
meas tran charge integ i(vsourcep) from=1614n to=1644n
let csample = -1e12*charge/0.02
echo "csample_pf = $&csample"

linearize
let current = 100e-6
let grid = 1e-9

* ON-RESISTANCE, read 1 ns before the test current ends
let k = 1
while k <= 15
  let i = floor((100*k + 44)*1e-9/grid + 0.5)
  if v(ph1e)[i] < 0.9
    echo "error: not sampling at the reading of level $&k"
    let failed = 1
  end
  let rp = (v(ap)[i] - v(inp)[i])/current
  let rn = (v(an)[i] - v(inn)[i])/current
  let rbp = (v(sp)[i] - v(vcmi)[i])/current
  let rbn = (v(sn)[i] - v(vcmi)[i])/current
  let levelp = 0.5 + 0.05*k
  let leveln = 1.3 - 0.05*k
  echo "ron_point = $&levelp $&rp"
  echo "ron_point = $&leveln $&rn"
  echo "rbottom_point = $&rbp"
  echo "rbottom_point = $&rbn"
  let k = k + 1
end

if v(ph1e)[floor(1644e-9/grid + 0.5)] < 0.9
  echo "error: not sampling at the capacitance step"
  let failed = 1
end

if failed > 0
  quit 1
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
