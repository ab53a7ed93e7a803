* SHA under test, its supplies and pads
.include spice/lifsha.spice
xsha vdd 0 inp inn outp outn vcm clk pd capture ready lifsha
vdd vdd 0 {vdd}
vvcm vcm 0 0.9

* 50 ohm pad sources
rinp inps inp 50
rinn inns inn 50
rclk clks clk 50
rpd pds pd 50
