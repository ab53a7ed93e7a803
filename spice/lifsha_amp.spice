.subckt lifsha_amp vdd vss inp inn drivep driven outp outn vcm vcmi ph1 ph1b ph2 ph2b pd pdb
+ ibn ibnc ibcmi ibp ibpc vcmfb

* The output stage drains (drivep, driven) and the nodes that the compensation, CMFB
* and load hang on (outp, outn) are separate pins, so that the stability bench can
* break every loop at the outputs. The top level joins them.

* BIAS DIODES
xdbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1.25 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ one finger of the fold sinks, which have 24 each
xdbnc ibnc ibnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the fold node: sink and cascode each 0.11 V above Vdsat at ss_cold and ss_hot
xdcmi ibcmi ibcmi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high Vov, so its mirrors make little noise
xdbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the tail runs at 24x
xdbpc ibpc ibpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ cascode source 0.42 V below vdd, so xm4 keeps 0.15 V at ff_hot

* INPUT COMMON MODE
* vcmi follows vdd less a PMOS Vsg, so the tail keeps 0.44 V or more at every corner
* and vcmi stays low enough (0.15 to 0.36 V) for NMOS bottom-plate switches
xcmi vcmi vcmi cmisrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow: Vsg about 0.6 V above the input pair's
* the diode is cut off in pd, because vcmi is clamped low there for a fast wake-up
xcmion cmisrc pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmis vcmi ibcmi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmic vcmi vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5 $ 1 pF reservoir for the bottom-plate charge

* STAGE 1: FOLDED CASCODE
xm0 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 240 uA at tt, 164 uA at ss_cold
xm1a foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm1 1.33 mS, moderate inversion so gm1 follows the bias
xm1b foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2p foldp ibn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1.25 m=24 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 231 uA at gm/Id 6.4 in the volts the cascode gives up; L for flicker, small gate for the wake
xm2n foldn ibn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1.25 m=24 ad=0.36 as=0.36 pd=3.08 ps=3.08
xm3p o1p ibnc foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm3n o1n ibnc foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm4p o1p ibpc xp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm4n o1n ibpc xn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
* The common-mode load senses through a resistor pair, so the differential conductance
* is 1/R and cannot change sign with device mismatch. c1 is also the replica's gate.
xm5p xp c1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 110 uA, sets the o1 common mode the PMOS mirrors run at
xm5n xn c1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xr1p o1p c1 vss sky130_fd_pr__res_high_po w=0.35 l=66 $ 60 kohm, stage 1 gain about 55
xr1n o1n c1 vss sky130_fd_pr__res_high_po w=0.35 l=66

* STAGE 2: COMMON SOURCE
xm6p o2p o1p vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.2 ad=14.62 as=14.62 pd=101.38 ps=101.38 $ 192 uA, gm2 2.1 mS
xm6n o2n o1n vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.2 ad=14.62 as=14.62 pd=101.38 ps=101.38
* Diodes to the sensed common mode keep the stage's common-mode gain near 0.6, and the
* resistor pair alone loads the differential signal.
xm7p o2p c2 vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.2 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ gm/Id about 17
xm7n o2n c2 vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.2 ad=12.76 as=12.76 pd=88.58 ps=88.58
xr2p o2p c2 vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
xr2n o2n c2 vss sky130_fd_pr__res_high_po w=0.35 l=22

* STAGE 3 AND FEEDFORWARD
xm8p drivep o2p vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ gm3 1.5 mS at 90 uA, balances the two breaks at ff_hot
xm8n driven o2n vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.2 ad=5.51 as=5.51 pd=38.58 ps=38.58
* gmf: the output PMOS is driven from the other half, so its sign matches the main path
xm9p drivep o1n vdd vdd sky130_fd_pr__pfet_01v8 w=122.4 l=0.2 ad=35.5 as=35.5 pd=245.38 ps=245.38 $ gmf 4.9 mS at 440 uA, 3.2 gm3 to beat the Cm2 feedthrough
xm9n driven o1p vdd vdd sky130_fd_pr__pfet_01v8 w=122.4 l=0.2 ad=35.5 as=35.5 pd=245.38 ps=245.38
* The CMFB trim is the whole output sink, at high Vov for low noise and with a small
* gate, so the sense capacitors dominate vcmfb.
xm10p drivep vcmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 349 uA, gm 2.5 mS for the common-mode loop's gain
xm10n driven vcmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COMPENSATION
xcm2p o1p o2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5 $ inner Miller, 1.0 pF
xcm2n o1n o2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
* outer Miller crosses to the other half so the outer loop is negative
xcm1p o1n outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=17 $ 3.4 pF, sets GBW and the noise of stage 1
xcm1n o1p outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=17

* CMFB
* The reference is a fifth-scale replica of one output stage half, with its gates on the
* sensed common modes of stages 1 and 2, so the refresh stores the trim voltage that
* balances this corner's output stage. Its devices are drawn in the output stage's rows,
* half at each end beside the devices they copy.
xrp vref c1 vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.2 ad=7.31 as=7.31 pd=50.98 ps=50.98 $ xm9 / 5, finger for finger
xrn vref c2 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.2 ad=1.1 as=1.1 pd=8.18 ps=8.18 $ xm8 / 5, finger for finger
xrt vref vref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ centres the held common mode over the corners, extracted; drawn beside xm10, whose fingers are 5 um
xccp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF sense, it loads the output
xccn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp csrp csp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF refresh, twice the sense capacitor so an error halves each clock
xcsn csrn csn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Every refresh switch passes a level near 0.9 V, where both devices are close to
* threshold at ss_cold, so the gates are wide enough to settle the refresh in a phase.
xsw1pn csp ph1 vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw1pp csp ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw1nn csn ph1 vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw1np csn ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw2pn csp ph2 outp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw2pp csp ph2b outp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw2nn csn ph2 outn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw2np csn ph2b outn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw3p csrp ph1 vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw3pp csrp ph1b vref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw3n csrn ph1 vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw3np csrn ph1b vref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw4p csrp ph2 vcmfb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw4pp csrp ph2b vcmfb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw4n csrn ph2 vcmfb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw4np csrn ph2b vcmfb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* RESET IN SAMPLING
xrs1n o1p ph1 o1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1p o1p ph1b o1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2n o2p ph1 o2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN CLAMPS
xpd1 ibp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 ibpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 o1p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 o1n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 ibn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd6 ibnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd7 vref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd8 ibcmi pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd9 vcmi pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd10 vcmfb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd11 o2p pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd12 o2n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd13 outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd14 outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lifsha_amp
