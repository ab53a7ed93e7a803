* mdac: the MDAC alone on the SHA's phases, fed through 50 ohm, a stair through its range
.include benches/mdac_env.inc
vdd vdd 0 {vdd}
vvcm vcm 0 0.9

* PHASES
* The SHA's phase generator with the SHA's loads on its phases
xphases vdd 0 clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture lifsha_phases
cph1 ph1 0 200f
cph1b ph1b 0 200f
cph2 ph2 0 200f
cph2b ph2b 0 200f
cph1e ph1e 0 100f
cph1eb ph1eb 0 100f
cpdi pdi 0 100f
cpdib pdib 0 100f

* PADS
rclk clks clk 50
rpd pds pd 50
rinp inps outp 50
rinn inns outn 50
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0

* STAIR
* Differential levels at the MDAC's input, each changed 20 ns after the clock rises:
* one warm-up sample at zero, the last code transitions inside full scale and 10 mV
* either side of each threshold
.param full=0.499023 above=0.135 below=0.115
vinp inps 0 pwl(0 0.9 120n 0.9 121n {0.9+full/2} 220n {0.9+full/2} 221n {0.9-full/2}
+ 320n {0.9-full/2} 321n {0.9+above/2} 420n {0.9+above/2} 421n {0.9-below/2}
+ 520n {0.9-below/2} 521n {0.9+below/2} 620n {0.9+below/2} 621n {0.9-above/2})
vinn inns 0 pwl(0 0.9 120n 0.9 121n {0.9-full/2} 220n {0.9-full/2} 221n {0.9+full/2}
+ 320n {0.9+full/2} 321n {0.9-above/2} 420n {0.9-above/2} 421n {0.9+below/2}
+ 520n {0.9+below/2} 521n {0.9-below/2} 620n {0.9-below/2} 621n {0.9+above/2})

.control
set num_threads=1
save clk capture xmdac.ce rescapture outp outn resp resn vrefp vrefn hi lo
tran 0.5n 760n
let vin = v(outp)-v(outn)
let res = v(resp)-v(resn)
let vref = v(vrefp)-v(vrefn)
let ce = v(xmdac.ce)
set wr_singlescale
set wr_vecnames
wrdata mdac.dat clk capture ce rescapture vin res vref hi lo
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
