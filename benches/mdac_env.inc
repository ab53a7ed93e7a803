* MDAC on the SHA's outputs, its references and the next stage
.include spice/lifsha_mdac.spice
.include build/spice/lifsha_amp_mdac.spice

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
