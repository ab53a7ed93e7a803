* Hold state of the SHA around lifsha_amp, for the small-signal benches. The bootstrapped
* switches of the sampler are drawn with their own sizes and their gates held where the
* bootstrap holds them (on: vcm + vdd, off: vss), because a bootstrap capacitor has no
* operating point of its own.

.subckt lifsha_hold vdd vss sp sn outp outn vcm vcmi
vgate gate vss {0.9+vdd}

* C1 and CD flipped onto the outputs
xc1p sp ap sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10
xc1n sn an sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10
xcdp sp dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4
xcdn sn dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4
xflipap ap gate outp vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xflipdp dp gate outp vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xflipan an gate outn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xflipdn dn gate outn vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* switches that are off in hold still load their nodes
xinp ap vss vcm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn an vss vcm vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbpp sp vss vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbpn sn vss vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xclrp dp vss vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclrn dn vss vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshort outp vss outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* plates and wires as in the sampler and the top level
cap ap vss 120f
can an vss 120f
cdp dp vss 43f
cdn dn vss 43f
csp sp vss 14f
csn sn vss 14f
coutp outp vss 35f
coutn outn vss 35f

* summing nodes rest at vcmi, without noise
rsp sp vcmi 1e13 noisy=0
rsn sn vcmi 1e13 noisy=0
.ends lifsha_hold
