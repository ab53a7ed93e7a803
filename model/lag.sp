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

* sampling-edge time points, as the transistor record has them
.include model/edge_points.inc

* INPUTS, 50 ohm, each a level plus a ramp in series
* Holds 0 and 1 are at 0.9 V. Level k (k = 1 to 15) is held in holds 2k and 2k+1 at
* 10 mV/ns a side, the record's steepest slope, and again in holds 2k+30 and 2k+31 at
* 5 mV/ns: inp at 0.5 V + 50 mV k, and inn its mirror about 0.9 V. The ramp crosses the
* level at each hold edge, rising in even holds and falling in odd ones. It starts 25 ns
* ahead of the edge, runs on for 2 ns past it, and is back at the level from 4 ns after
* the edge until 5 ns after the read, so that both holds of a level feed the same input
* through the open switch.
vlevelp levelp 0 pwl(0 0.9 195n 0.9 199n 0.55 395n 0.55 399n 0.6 595n 0.6 599n 0.65
+ 795n 0.65 799n 0.7 995n 0.7 999n 0.75 1195n 0.75 1199n 0.8 1395n 0.8 1399n 0.85
+ 1595n 0.85 1599n 0.9 1795n 0.9 1799n 0.95 1995n 0.95 1999n 1.0 2195n 1.0 2199n 1.05
+ 2395n 1.05 2399n 1.1 2595n 1.1 2599n 1.15 2795n 1.15 2799n 1.2 2995n 1.2 2999n 1.25
+ 3195n 1.25 3199n 0.55 3395n 0.55 3399n 0.6 3595n 0.6 3599n 0.65
+ 3795n 0.65 3799n 0.7 3995n 0.7 3999n 0.75 4195n 0.75 4199n 0.8 4395n 0.8 4399n 0.85
+ 4595n 0.85 4599n 0.9 4795n 0.9 4799n 0.95 4995n 0.95 4999n 1.0 5195n 1.0 5199n 1.05
+ 5395n 1.05 5399n 1.1 5595n 1.1 5599n 1.15 5795n 1.15 5799n 1.2 5995n 1.2 5999n 1.25)
vleveln leveln 0 pwl(0 0.9 195n 0.9 199n 1.25 395n 1.25 399n 1.2 595n 1.2 599n 1.15
+ 795n 1.15 799n 1.1 995n 1.1 999n 1.05 1195n 1.05 1199n 1.0 1395n 1.0 1399n 0.95
+ 1595n 0.95 1599n 0.9 1795n 0.9 1799n 0.85 1995n 0.85 1999n 0.8 2195n 0.8 2199n 0.75
+ 2395n 0.75 2399n 0.7 2595n 0.7 2599n 0.65 2795n 0.65 2799n 0.6 2995n 0.6 2999n 0.55
+ 3195n 0.55 3199n 1.25 3395n 1.25 3399n 1.2 3595n 1.2 3599n 1.15
+ 3795n 1.15 3799n 1.1 3995n 1.1 3999n 1.05 4195n 1.05 4199n 1.0 4395n 1.0 4399n 0.95
+ 4595n 0.95 4599n 0.9 4795n 0.9 4799n 0.85 4995n 0.85 4999n 0.8 5195n 0.8 5199n 0.75
+ 5395n 0.75 5399n 0.7 5595n 0.7 5599n 0.65 5795n 0.65 5799n 0.6 5995n 0.6 5999n 0.55)

* The ramp's shape in ns, scaled by its slope in V/ns
vshape shape 0 pwl(0 -25 25n -25 52n 2 53n 2 54n 0 95n 0 99n 25 125n 25 152n -2 153n -2
+ 154n 0 195n 0 199n -25 200n -25) r=0
vslope slope 0 pwl(0 0.01 3195n 0.01 3199n 0.005)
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
tran 0.5n 6200n
let ind = v(sourcep)-v(sourcen)
let held = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata lag.dat clk ind held
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
