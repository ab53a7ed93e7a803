.subckt lifsha_bias vdd vss pd pdb ip1 ip2 ip3 in1 in2 bias_ok

* CORE
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98            ; 10 uA at tt with xr1
xm2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=14.8 l=2 ad=4.292 as=4.292 pd=30.18 ps=30.18          ; 4x xm1, so gm1 = 1/R
xm3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58               ; wide for low Vsg
xm4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58               ; Vsg 1.18 V at ss_cold leaves xm2 0.36 V
xr1 vr vss vss sky130_fd_pr__res_high_po w=1 l=28.3                                                ; 9.6 kohm at tt

* OUTPUTS
xmp1 ip1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58             ; 1:1 with xm4
xmp2 ip2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 ip3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn1 in1 vn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98          ; 1:1 with xm1
xmn2 in2 vn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

* START-UP
* The pull-up stays on while the bias runs (about 0.5 uA at tt). xmdet holds kick
* near ground then, so xminj is fully off and leaves the core current alone.
xmpu kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; weak, 0.5 uA
xmdet kick vn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98        ; copy of xm1, outruns the pull-up 20:1
xminj vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; pulls vp down while the core is dead

* POWER-DOWN
xmpc vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; l=0.5, a 0.15 um pfet leaks 50 nA at ff_hot
xmnc vn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkc kick pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY FLAG
* A copy of the core current into a resistor, so that the flag is low whenever the
* core is dead, at any supply. kick can't serve: it is clamped low in power-down, so
* it reads "running" for 20 to 70 ns after release, and at 0.9 to 1.1 V of a supply
* ramp with the core still dead.
xmfs sense vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58           ; 1:1 with xm4
xrs sense vss vss sky130_fd_pr__res_high_po w=0.35 l=155                                          ; 150 kohm, trips near half the core current
xmsp senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pd gates the flag, because a fast power-up with pd high leaves vp behind the supply
* and the copy conducts for a few ns
xmop1 oknor senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmop2 bias_ok pd oknor vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon1 bias_ok senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2 bias_ok pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw1 vn vss 5f
cw2 vp vss 8f
cw3 vr vss 3f
cw4 kick vss 2f
cw5 sense vss 3f
cw6 senseb vss 1f
cw7 oknor vss 1f
cw8 bias_ok vss 3f
cw9 ip1 vss 5f
cw10 ip2 vss 5f
cw11 ip3 vss 5f
cw12 in1 vss 5f
cw13 in2 vss 5f
.ends lifsha_bias
