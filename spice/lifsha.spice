* lifsha
.subckt lifsha vdd vss inp inn outp outn vcm clk pd capture ready

* CLOCKING AND BIAS
xphases vdd vss clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture lifsha_phases
xbias vdd vss pdi pdib ibn ibnc ibcmi ibp ibpc bias_ok lifsha_bias

* READY
* Counts hold edges at the clk pin, so that ready moves with the hold edge the ADC sees
xctrl vdd vss clk pd bias_ok ready lifsha_ctrl

* SAMPLER
xbootp vdd vss inp ap ph1 ph1b pdi pdib lifsha_boot
xbootn vdd vss inn an ph1 ph1b pdi pdib lifsha_boot
xsampler vdd vss ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib lifsha_sampler

* AMPLIFIER
* sp faces the side whose C1 flips onto outp, so it drives the inverting input
xamp vdd vss sn sp outp outn outp outn vcm vcmi ph1 ph1b ph2 ph2b pdi pdib
+ ibn ibnc ibcmi ibp ibpc vcmfb lifsha_amp

* WIRE LOADS
cinp inp vss 50f
cinn inn vss 50f
cclk clk vss 10f
cpd pd vss 10f
ccapture capture vss 10f
cready ready vss 10f
cvcm vcm vss 30f
cout1 outp vss 30f
cout2 outn vss 30f
csum1 sp vss 10f
csum2 sn vss 10f
ctop1 ap vss 15f
ctop2 an vss 15f
cbias1 ibn vss 20f
cbias2 ibnc vss 20f
cbias4 ibcmi vss 20f
cbias5 ibp vss 20f
cbias6 ibpc vss 20f
.ends lifsha
