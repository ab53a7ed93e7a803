* SHA under test, its supplies, pads and loads
.include spice/lifsha.spice
xsha vdd 0 inp inn outp outn vcm clk pd capture ready lifsha
vdd vdd 0 {vdd}
vvcm vcm 0 0.9

* 50 ohm pad sources
rinp inps inp 50
rinn inns inn 50
rclk clks clk 50
rpd pds pd 50

* next stage: 1 pF of MIM per side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
cready ready 0 10f $ an ADC input pin
