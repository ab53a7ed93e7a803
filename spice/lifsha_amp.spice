.subckt lifsha_amp vdd vss inp inn drivep driven outp outn vcm vcmi ph1 ph1b ph2 ph2b pd pdb
+ ibn ibnc ibref ibcmi ibp ibpc vcmfb

* The output stage drains (drivep, driven) and the nodes that the compensation, CMFB
* and load hang on (outp, outn) are separate pins, so that the stability bench can
* break every loop at the outputs. The top level joins them.

* BIAS DIODES
xdbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ the fold sinks run at 24x
xdbnc ibnc ibnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, so vbnc clears the fold node
xdref ibref ibref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica of the CMFB trim
xdcmi ibcmi ibcmi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high Vov, so its mirrors make little noise
xdbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the tail runs at 24x
xdbpc ibpc ibpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ holds the cascode source about 0.5 V below vdd

* INPUT COMMON MODE
* vcmi follows vdd less a PMOS Vsg, so the tail keeps 0.44 V or more at every corner
* and vcmi stays low enough (0.15 to 0.36 V) for NMOS bottom-plate switches
xcmi vcmi vcmi cmisrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow: Vsg about 0.6 V above the input pair's
* the diode is cut off in pd, because vcmi is clamped low there for a fast wake-up
xcmion cmisrc pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmis vcmi ibcmi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmic vcmi vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5 $ 1 pF reservoir for the bottom-plate charge
ccmib vcmi vss 50f

* STAGE 1: FOLDED CASCODE
xm0 tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 240 uA at tt, so each side still slews 18 V/us into Cm1 at ss_cold
xm1a foldn inp tail vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ gm1 1.9 mS, near weak inversion
xm1b foldp inn tail vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58
xm2p foldp ibn vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 240 uA, half the tail plus the cascode branch
xm2n foldn ibn vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm3p o1p ibnc foldp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm3n o1n ibnc foldn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm4p o1p ibpc xp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm4n o1n ibpc xn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
* local common-mode load: split sources, one gate on each output
xm5pa xp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 uA unit of the PMOS family
xm5pb xp o1n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5na xn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5nb xn o1p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* STAGE 2: COMMON SOURCE
xm6p o2p o1p vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 280 uA, gm2 2.6 mS
xm6n o2n o1n vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.2 ad=13.34 as=13.34 pd=92.58 ps=92.58
* local common-mode load keeps the stage's common-mode gain near 0.5 (0.55 at tt)
xm7pa o2p o2p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/Id about 17
xm7pb o2p o2n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm7na o2n o2n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm7nb o2n o2p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* STAGE 3 AND FEEDFORWARD
xm8p drivep o2p vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.2 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ gm3 1.9 mS at 110 uA
xm8n driven o2n vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.2 ad=6.38 as=6.38 pd=44.58 ps=44.58
* gmf: the output PMOS is driven from the other half, so its sign matches the main path
xm9p drivep o1n vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gmf 4.4 mS at 460 uA, twice gm3 to beat the Cm2 feedthrough
xm9n driven o1p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm10p drivep vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ CMFB trim, about 110 uA at high Vov for low noise
xm10n driven vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* fixed share of the output sink at high Vov: low gm, so low noise
xm11p drivep ibcmi vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ about 230 uA, gm 0.9 mS
xm11n driven ibcmi vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* COMPENSATION
xcm2p o1p o2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10 $ inner Miller, 2.0 pF
xcm2n o1n o2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=10
* outer Miller crosses to the other half so the outer loop is negative
xcm1p o1n outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20 $ 4 pF, also sets the noise
xcm1n o1p outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=20

* CMFB
xccp outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF sense, small because it loads the output
xccn outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsp csp csrp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF refresh
xcsn csn csrn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* refresh switches carry no signal current, so TGs of 100 kohm at ss_cold are enough
xsw1pn csp ph1 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1pp csp ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1nn csn ph1 vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1np csn ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2pn csp ph2 outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2pp csp ph2b outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2nn csn ph2 outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2np csn ph2b outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3p csrp ph1 ibref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3pp csrp ph1b ibref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw3n csrn ph1 ibref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3np csrn ph1b ibref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4p csrp ph2 vcmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4pp csrp ph2b vcmfb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4n csrn ph2 vcmfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4np csrn ph2b vcmfb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xpd7 ibref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd8 ibcmi pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd9 vcmi pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd10 vcmfb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd11 o2p pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd12 o2n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd13 outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd14 outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
* MIM bottom plates: 2% of each capacitor to substrate
cw1 outp vss 85f
cw2 outn vss 85f
cw3 o2p vss 40f
cw4 o2n vss 40f
cw5 o1p vss 15f
cw6 o1n vss 15f
cw7 vcmfb vss 10f
cw8 csp vss 5f
cw9 csn vss 5f
cw10 foldp vss 10f
cw11 foldn vss 10f
cw12 tail vss 10f
cw13 inp vss 5f
cw14 inn vss 5f
.ends lifsha_amp
