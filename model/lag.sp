* model lag: tracking lag of the sampled value, from input ramps through each level
.include spice/lifsha_boot.spice
.include spice/lifsha_sampler.spice
.include spice/lifsha_phases.spice

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6

* PHASES from the phase generator; clk high samples, hold edges at 50 ns + 100k ns
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 50
vpd pd 0 0
xphases vdd 0 clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture lifsha_phases

* SAMPLING-EDGE TIMEPOINTS, as the transistor record has them
vedge1 edge1 0 pulse(0 1m 50000p 50p 50p 50p 100n)
vedge2 edge2 0 pulse(0 1m 50200p 50p 50p 50p 100n)
vedge3 edge3 0 pulse(0 1m 50400p 50p 50p 50p 100n)
vedge4 edge4 0 pulse(0 1m 50600p 50p 50p 50p 100n)
vedge5 edge5 0 pulse(0 1m 50800p 50p 50p 50p 100n)
vedge6 edge6 0 pulse(0 1m 51000p 50p 50p 50p 100n)
redge1 edge1 0 1k
redge2 edge2 0 1k
redge3 edge3 0 1k
redge4 edge4 0 1k
redge5 edge5 0 1k
redge6 edge6 0 1k

* INPUTS, 50 ohm, each a level plus a ramp in series
* Holds 0 and 1 are at 0.9 V. Level k (k = 1 to 8) is held in holds 2k and 2k+1 at
* 10 mV/ns a side, the record's steepest slope, and again in holds 2k+16 and 2k+17 at
* 5 mV/ns: inp at 0.45 V + 100 mV k, and inn its mirror about 0.9 V. The ramp crosses the
* level at each hold edge, rising in even holds and falling in odd ones. It starts 25 ns
* ahead of the edge, runs on for 2 ns past it, and is back at the level from 4 ns after
* the edge until 5 ns after the read, so that both holds of a level feed the same input
* through the open switch.
vlevelp levelp 0 pwl(0 0.9 195n 0.9 199n 0.55 395n 0.55 399n 0.65 595n 0.65
+ 599n 0.75 795n 0.75 799n 0.85 995n 0.85 999n 0.95 1195n 0.95 1199n 1.05 1395n 1.05
+ 1399n 1.15 1595n 1.15 1599n 1.25 1795n 1.25 1799n 0.55 1995n 0.55 1999n 0.65
+ 2195n 0.65 2199n 0.75 2395n 0.75 2399n 0.85 2595n 0.85 2599n 0.95 2795n 0.95
+ 2799n 1.05 2995n 1.05 2999n 1.15 3195n 1.15 3199n 1.25)
vleveln leveln 0 pwl(0 0.9 195n 0.9 199n 1.25 395n 1.25 399n 1.15 595n 1.15
+ 599n 1.05 795n 1.05 799n 0.95 995n 0.95 999n 0.85 1195n 0.85 1199n 0.75 1395n 0.75
+ 1399n 0.65 1595n 0.65 1599n 0.55 1795n 0.55 1799n 1.25 1995n 1.25 1999n 1.15
+ 2195n 1.15 2199n 1.05 2395n 1.05 2399n 0.95 2595n 0.95 2599n 0.85 2795n 0.85
+ 2799n 0.75 2995n 0.75 2999n 0.65 3195n 0.65 3199n 0.55)

* The ramp's shape in ns, scaled by its slope in V/ns
vshape shape 0 pwl(0 -25 25n -25 52n 2 53n 2 54n 0 95n 0 99n 25 125n 25 152n -2 153n -2
+ 154n 0 195n 0 199n -25 200n -25) r=0
vslope slope 0 pwl(0 0.01 1795n 0.01 1799n 0.005)
brampp sourcep levelp v = v(shape)*v(slope)
brampn sourcen leveln v = -v(shape)*v(slope)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* OUTPUTS forced to vcm, as the shorted amplifier holds them in sampling
voutp outp 0 0.9
voutn outn 0 0.9

* DEVICES UNDER TEST, the input switches and the sampler with the top level's wire loads
xbootp vdd 0 inp ap ph1 ph1b pdi pdib lifsha_boot
xbootn vdd 0 inn an ph1 ph1b pdi pdib lifsha_boot
xsampler vdd 0 ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib lifsha_sampler
cinp inp 0 50f
cinn inn 0 50f
ctopp ap 0 15f
ctopn an 0 15f
csump sp 0 10f
csumn sn 0 10f

.control
set num_threads=1
save clk sourcep sourcen sp sn
tran 0.5n 3400n
let ind = v(sourcep)-v(sourcen)
let held = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata lag.dat clk ind held
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
