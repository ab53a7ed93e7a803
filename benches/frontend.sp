* frontend: SHA, MDAC and next stage from the pads, a stair through the MDAC's range, then settle's pattern
.include benches/sha_pads.inc
.include spice/lifsha_mdac.spice
.include build/spice/lifsha_amp_mdac.spice
cready ready 0 10f $ an ADC input pin

* MDAC
* Its own supply pin, so that its power is read apart from the SHA's
xmdac vddm 0 outp outn resp resn vrefp vrefn vcm clk capture pd hi lo rescapture lifsha_mdac
vddm vddm 0 {vdd}
chi hi 0 10f $ the digital correction's inputs
clo lo 0 10f

* REFERENCES
* A reference buffer's 100 ohm at each pin
vrefps refp 0 1.15
vrefns refn 0 0.65
rrefp refp vrefp 100
rrefn refn vrefn 100

* NEXT STAGE
* 0.5 pF of MIM a side, sampling while rescapture is high, cleared to vcm 10 to 35 ns into each hold
.include benches/next_sample.inc
xrescaptureb rescapture 0 0 vdd vdd rescaptureb sky130_fd_sc_hd__inv_2
xsamplep vdd 0 resp heldp rescapture rescaptureb 0 vdd next_sample
xsamplen vdd 0 resn heldn rescapture rescaptureb 0 vdd next_sample
xheldp heldp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5
xheldn heldn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5
cwirep heldp 0 5f
cwiren heldn 0 5f
vclear clearsrc 0 pulse(0 {vdd} 160n 0.2n 0.2n 24.8n 100n)
xclearb clearsrc 0 0 vdd vdd clearb sky130_fd_sc_hd__inv_2
xclear clearb 0 0 vdd vdd clear sky130_fd_sc_hd__inv_2
xclearp vdd 0 vcm heldp clear clearb 0 vdd lifsha_boot_clear
xclearn vdd 0 vcm heldn clear clearb 0 vdd lifsha_boot_clear

* CLOCK
* Holds fall at 50 ns + k x 100 ns; the clock stays low after the sixteenth, which
* stretches the last hold to 200 ns
vclock clock 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
bclk clks 0 v = time < 1551n ? v(clock) : 0
vpd pds 0 0

* STAIR
* Differential levels at the pads, 1.4 times the MDAC's input: five warm-up holds at
* zero, the last code transitions inside full scale, 10 mV either side of each
* threshold, 0.3 V either side and zero, then settle's -0.5 V and +0.5 V
.param full=0.698633 above=0.189 below=0.161 mid=0.42 edge=0.7
vinp inps 0 pwl(0 0.9 505n 0.9 506n {0.9+full/2} 605n {0.9+full/2} 606n {0.9-full/2}
+ 705n {0.9-full/2} 706n {0.9+above/2} 805n {0.9+above/2} 806n {0.9-below/2}
+ 905n {0.9-below/2} 906n {0.9+below/2} 1005n {0.9+below/2} 1006n {0.9-above/2}
+ 1105n {0.9-above/2} 1106n {0.9+mid/2} 1205n {0.9+mid/2} 1206n {0.9-mid/2}
+ 1305n {0.9-mid/2} 1306n 0.9 1405n 0.9 1406n {0.9-edge/2} 1505n {0.9-edge/2} 1506n {0.9+edge/2})
vinn inns 0 pwl(0 0.9 505n 0.9 506n {0.9-full/2} 605n {0.9-full/2} 606n {0.9+full/2}
+ 705n {0.9+full/2} 706n {0.9-above/2} 805n {0.9-above/2} 806n {0.9+below/2}
+ 905n {0.9+below/2} 906n {0.9-below/2} 1005n {0.9-below/2} 1006n {0.9+above/2}
+ 1105n {0.9+above/2} 1106n {0.9-mid/2} 1205n {0.9-mid/2} 1206n {0.9+mid/2}
+ 1305n {0.9+mid/2} 1306n 0.9 1405n 0.9 1406n {0.9+edge/2} 1505n {0.9+edge/2} 1506n {0.9-edge/2})

.control
set num_threads=1
save clk capture xmdac.ce rescapture outp outn resp resn vrefp vrefn hi lo vddm vddm#branch
tran 0.5n 1760n
meas tran isupply avg vddm#branch from=500n to=1500n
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
