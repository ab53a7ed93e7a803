* capture: the held output sampled by a switched next stage on capture
.include spice/lifsha.spice
.include spice/lifsha_boot.spice
xsha vdd 0 inp inn outp outn vcm clk pd capture ready lifsha
cready ready 0 10f $ an ADC input pin
vdd vdd 0 {vdd}
vvcm vcm 0 0.9

* PADS
rinp inps inp 50
rinn inns inn 50
rclk clks clk 50
rpd pds pd 50
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0
vinp inps 0 sin(0.9 0.35 4.53125meg)
vinn inns 0 sin(0.9 -0.35 4.53125meg)

* NEXT STAGE
* Sampling switches on capture, 1 pF of MIM per side, cleared to vcm while capture is low
.include benches/next_sample.inc

xcaptureb capture 0 0 vdd vdd captureb sky130_fd_sc_hd__inv_2
xsamplep vdd 0 outp heldp capture captureb 0 vdd next_sample
xsamplen vdd 0 outn heldn capture captureb 0 vdd next_sample
xheldp heldp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
xheldn heldn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
cwirep heldp 0 5f
cwiren heldn 0 5f

* CLEAR
* The clear runs from 15 to 40 ns after each rising clock edge, well inside the low
* phase of capture, so the held value is read long after the output short has closed.
vclear clearsrc 0 pulse(0 {vdd} 115n 0.2n 0.2n 24.8n 100n)
xclearb clearsrc 0 0 vdd vdd clearb sky130_fd_sc_hd__inv_2
xclear clearb 0 0 vdd vdd clear sky130_fd_sc_hd__inv_2
xclearp vdd 0 vcm heldp clear clearb 0 vdd lifsha_boot_clear
xclearn vdd 0 vcm heldn clear clearb 0 vdd lifsha_boot_clear

.control
set num_threads=1
save capture clear outp outn heldp heldn
tran 0.5n 1350n
let outd = v(outp)-v(outn)
let held = v(heldp)-v(heldn)
set wr_singlescale
set wr_vecnames
wrdata capture.dat capture clear outd held
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
