* frontend: SHA, MDAC and next stage from the pads, a stair through the MDAC's range, then settle's pattern
.include benches/sha_pads.inc
.include benches/mdac_env.inc
cready ready 0 10f $ an ADC input pin

* CLOCK
* Holds fall at 50 ns + k x 100 ns; the clock stays low after the twelfth, which
* stretches the last hold to 200 ns
vclock clock 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
bclk clks 0 v = time < 1151n ? v(clock) : 0
vpd pds 0 0

* STAIR
* Differential levels at the pads, 1.4 times the MDAC's input: three warm-up holds at
* zero, the last code transitions inside full scale, 10 mV either side of each
* threshold and zero, then settle's -0.5 V and +0.5 V
.param full=0.698633 above=0.189 below=0.161 edge=0.7
vinp inps 0 pwl(0 0.9 305n 0.9 306n {0.9+full/2} 405n {0.9+full/2} 406n {0.9-full/2}
+ 505n {0.9-full/2} 506n {0.9+above/2} 605n {0.9+above/2} 606n {0.9-below/2}
+ 705n {0.9-below/2} 706n {0.9+below/2} 805n {0.9+below/2} 806n {0.9-above/2}
+ 905n {0.9-above/2} 906n 0.9 1005n 0.9 1006n {0.9-edge/2} 1105n {0.9-edge/2} 1106n {0.9+edge/2})
vinn inns 0 pwl(0 0.9 305n 0.9 306n {0.9-full/2} 405n {0.9-full/2} 406n {0.9+full/2}
+ 505n {0.9+full/2} 506n {0.9-above/2} 605n {0.9-above/2} 606n {0.9+below/2}
+ 705n {0.9+below/2} 706n {0.9-below/2} 805n {0.9-below/2} 806n {0.9+above/2}
+ 905n {0.9+above/2} 906n 0.9 1005n 0.9 1006n {0.9+edge/2} 1105n {0.9+edge/2} 1106n {0.9-edge/2})

.control
set num_threads=1
save clk capture xmdac.ce rescapture outp outn resp resn vrefp vrefn hi lo vddm vddm#branch
tran 0.5n 1360n
meas tran isupply avg vddm#branch from=300n to=1100n
meas tran vsupply find v(vddm) at=1u
let power_mw = -isupply*vsupply*1e3
echo "power_mw = $&power_mw"
let outd = v(outp)-v(outn)
let vin = outd
let res = v(resp)-v(resn)
let vref = v(vrefp)-v(vrefn)
let ce = v(xmdac.ce)
set wr_singlescale
set wr_vecnames
wrdata frontend.dat clk capture ce rescapture outd vin res vref hi lo
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
