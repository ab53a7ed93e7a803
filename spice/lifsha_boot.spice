.subckt lifsha_boot vdd vss in out ph1 ph1b pd pdb wsw=30 side=17

* SWITCH
* wsw and side scale the switch and Cboot, so the sampler reuses this cell for its own
* mid-rail switches.
xsw out gate in vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ 41 ohm at ss_cold, 53 at ss_hot

* BOOTSTRAP CAPACITOR
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ 0.59 pF, about 10x the switch gate
cbottom bottom vss {0.05*2e-15*(side+0.15)*(side+0.15)} $ bottom-plate parasitic, 5%
ctop top vss 3f
cgate gate vss 2f
cx x vss 1f
cmid mid vss 1f
cxs xs vss 1f

* PRECHARGE, switch off or pd
xtop top gate vdd top sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ recharges Cboot in a few ns
xlow bottom ph1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlowpd bottom pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Gate discharge goes through a cascode held at vdd, so that no pull-down sees the
* boosted gate (vdd + in) across its oxide.
xcasc gate vdd mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sub-ns turn-off at ss_cold
xoff mid ph1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoffpd mid pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TURN-ON, ph1 and not pd
* PMOS at l=0.15 leaks about 50 nA/um at ff_hot with the supply across it, 2.6 pA/um at
* l=0.25, so every PMOS that holds off the supply here is 0.25 long.
xup1 x ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart1 x pdb xs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart2 xs ph1 bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartpd xs pd bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ties the stack node in pd
xhold x gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps Vsg of xpass at vdd
xpass gate x top top sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate up in 0.3 ns
xin bottom gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends lifsha_boot
