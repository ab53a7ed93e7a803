* comp: sub-ADC thresholds, hysteresis and decision time on a slow differential ramp
.include spice/lifsha_comp.spice
xsubadc vdd 0 inp inn vrefp vrefn eval pd pdb hi hib lo lob lifsha_subadc
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* REFERENCES
rrefp refps vrefp 100
rrefn refns vrefn 100
vrefp refps 0 1.15
vrefn refns 0 0.65

* EVALUATE
* eval rises 20 ns into each 100 ns period and stays high for 50 ns
xevalb evalsrc 0 0 vdd vdd eval sky130_fd_sc_hd__inv_4
veval evalsrc 0 pulse({vdd} 0 20n 0.2n 0.2n 49.8n 100n)
ceval eval 0 10f $ the MDAC's wire to the sub-ADC

* LOGIC LOADS
chi hi 0 5f
chib hib 0 5f
clo lo 0 5f
clob lob 0 5f

* INPUT
* Decisions 1 to 7 step 12 mV past each threshold from both sides for the decision
* time. From decision 8 at 820 ns the ramp rises 2 mV a decision from -196 to +196 mV
* at decision 151 and falls back to -196 mV at decision 294, so each threshold is
* crossed both ways. The jump sources skip the span from -54 to +54 mV, where neither
* comparator can switch, 30 ns ahead of decisions 80 and 223.
.param vcm=0.9 jump=0.106
.param d1=0.137 d2=0.2 d3=-0.137 d4=0.2 d5=0.113 d6=-0.2 d7=-0.113 d8=-0.196 top=0.09
rinp inps inp 50
rinn inns inn 50
vinp inps jumpp pwl(0 {vcm-0.1}
+ 70n {vcm-0.1} 71n {vcm+d1/2} 170n {vcm+d1/2} 171n {vcm+d2/2}
+ 270n {vcm+d2/2} 271n {vcm+d3/2} 370n {vcm+d3/2} 371n {vcm+d4/2}
+ 470n {vcm+d4/2} 471n {vcm+d5/2} 570n {vcm+d5/2} 571n {vcm+d6/2}
+ 670n {vcm+d6/2} 671n {vcm+d7/2} 770n {vcm+d7/2} 771n {vcm+d8/2}
+ 820n {vcm+d8/2} 15.12u {vcm+top/2} 29.42u {vcm+d8/2})
vinn inns jumpn pwl(0 {vcm+0.1}
+ 70n {vcm+0.1} 71n {vcm-d1/2} 170n {vcm-d1/2} 171n {vcm-d2/2}
+ 270n {vcm-d2/2} 271n {vcm-d3/2} 370n {vcm-d3/2} 371n {vcm-d4/2}
+ 470n {vcm-d4/2} 471n {vcm-d5/2} 570n {vcm-d5/2} 571n {vcm-d6/2}
+ 670n {vcm-d6/2} 671n {vcm-d7/2} 770n {vcm-d7/2} 771n {vcm-d8/2}
+ 820n {vcm-d8/2} 15.12u {vcm-top/2} 29.42u {vcm-d8/2})
vjumpp jumpp 0 pwl(0 0 7.99u 0 7.991u {jump/2} 22.29u {jump/2} 22.291u 0)
vjumpn jumpn 0 pwl(0 0 7.99u 0 7.991u {-jump/2} 22.29u {-jump/2} 22.291u 0)

.control
set num_threads=1
* The configuration's reltol leaves the inputs 0.3 mV off and the decisions near a
* threshold toggling, so this deck tightens it
option reltol=1e-4
set wr_singlescale
set wr_vecnames
save eval inp inn vrefp vrefn hi hib lo lob
* A 2 ns step limit keeps the reset phases coarse, and the edges set their own steps
tran 2n 29.55u
let ind = v(inp)-v(inn)
let vref = v(vrefp)-v(vrefn)
wrdata comp.dat eval ind vref hi hib lo lob
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
