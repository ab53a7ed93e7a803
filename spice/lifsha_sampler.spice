.include lifsha_boot.spice

.subckt lifsha_sampler vdd vss ap an sp sn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b pd pdb

* C1, TEN UNITS, top plate on the summing node
xc1p1 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.20 pF unit at nominal, 0.227 pF cap high
xc1p2 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p3 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p4 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p5 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p6 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p7 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p8 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p9 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p10 sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n1 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n2 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n3 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n4 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n5 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n6 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n7 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n8 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n9 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n10 sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* CD, FOUR UNITS
xcdp1 sp dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdp2 sp dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdp3 sp dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdp4 sp dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdn1 sn dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdn2 sn dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdn3 sn dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcdn4 sn dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* BOTTOM-PLATE SWITCHES, sampling instant
xbpp sp ph1e vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 200 ohm at ss_cold, vcmi 0.6 V
xbpn sn ph1e vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FLIP SWITCHES
* Bootstrapped (lifsha_boot_flip) from the output side. A transmission gate of 10/20 um has
* about 34 kohm at 0.9 V at ss_cold, so a CMOS flip switch would open the hold loop there.
xflipap vdd vss outp ap ph2 ph2b pd pdb lifsha_boot_flip $ 101 ohm at ss_cold, 131 at ss_hot
xflipdp vdd vss outp dp ph2 ph2b pd pdb lifsha_boot_flip
xflipan vdd vss outn an ph2 ph2b pd pdb lifsha_boot_flip
xflipdn vdd vss outn dn ph2 ph2b pd pdb lifsha_boot_flip

* CD CLEAR AND OUTPUT SHORT
* Bootstrapped too, as both pass levels near 0.9 V. The short closes on ph1, which rises
* after the late fall of ph2, so the next stage has already taken its sample on capture.
xclearp vdd vss vcm dp ph1 ph1b pd pdb lifsha_boot_clear $ 0.4 pF cleared in 48 ns with margin
xclearn vdd vss vcm dn ph1 ph1b pd pdb lifsha_boot_clear
xshort vdd vss outn outp ph1 ph1b pd pdb lifsha_boot_clear

* POWER-DOWN CLAMPS
* The bootstrapped switches are all off in pd, so the plates go to vcm through their own
* gates. These only hold a level, so their resistance does not matter.
xclampapn ap pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampapp ap pdb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampann an pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampanp an pdb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampdpn dp pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampdpp dp pdb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampdnn dn pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampdnp dn pdb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lifsha_sampler
