.subckt lifsha_boot_drive vdd vss gate top bottom in ph1 ph1b pd pdb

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

.ends lifsha_boot_drive

* SWITCHES
* Each size is its own cell with its own layout, because an extracted netlist takes no
* parameters. Cboot is about ten times the gate it drives.
.subckt lifsha_boot vdd vss in out ph1 ph1b pd pdb
xsw out gate in vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 41 ohm at ss_cold, 53 at ss_hot
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF
xdrive vdd vss gate top bottom in ph1 ph1b pd pdb lifsha_boot_drive
.ends lifsha_boot

.subckt lifsha_boot_flip vdd vss in out ph1 ph1b pd pdb
xsw out gate in vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 101 ohm at ss_cold, 131 at ss_hot
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 12 um read 149 ohm drawn at ss_hot
xdrive vdd vss gate top bottom in ph1 ph1b pd pdb lifsha_boot_drive
.ends lifsha_boot_flip

.subckt lifsha_boot_clear vdd vss in out ph1 ph1b pd pdb
xsw out gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 pF cleared in 48 ns with margin
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 7 um read 2.6 kohm drawn at 0.9 V, ss_cold
xdrive vdd vss gate top bottom in ph1 ph1b pd pdb lifsha_boot_drive
.ends lifsha_boot_clear
