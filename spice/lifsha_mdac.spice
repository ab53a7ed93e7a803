.include lifsha_boot.spice
.include lifsha_bias.spice
.include lifsha_comp.spice

.subckt lifsha_mdac vdd vss inp inn resp resn vrefp vrefn vcm clk capture pd hi lo rescapture

* POWER-DOWN
xpdi pd vss vss vdd vdd pdi sky130_fd_sc_hd__buf_4
xpdib pd vss vss vdd vdd pdib sky130_fd_sc_hd__inv_4

* SAMPLING PHASE
* The SHA holds while capture is high. The summing nodes open first (ce) and the
* comparators a gate later, so that their kickback misses the sample. The SHA's output
* stays held 0.5 ns or more after capture falls. The input switches open a delay later,
* as the decision ends, so that their charge misses the comparators' integration.
xcaptureb capture vss vss vdd vdd captureb sky130_fd_sc_hd__inv_1
xce captureb pdi vss vss vdd vdd ce sky130_fd_sc_hd__nor2_2
xeval ce pdi vss vss vdd vdd eval sky130_fd_sc_hd__nor2_4 $ both comparators' tails and precharge gates
xcsd ce vss vss vdd vdd csd sky130_fd_sc_hd__clkdlybuf4s50_1
xcsb csd vss vss vdd vdd csb sky130_fd_sc_hd__inv_4
xcsb0 csd vss vss vdd vdd csb0 sky130_fd_sc_hd__inv_2
xcs csb0 vss vss vdd vdd cs sky130_fd_sc_hd__inv_4

* AMPLIFY PHASE
* It runs while the clock is high, from after the comparators decide to the clock's
* fall, 2.3 ns (tt) before capture rises. rescapture falls as the clock falls, and the
* flip switches open a delay later, so that their charge misses the next stage.
xk clk vss vss vdd vdd k sky130_fd_sc_hd__buf_2
xkd1 k vss vss vdd vdd kd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xkd2 kd1 vss vss vdd vdd kd2 sky130_fd_sc_hd__clkdlybuf4s25_1 $ after the decision at ss_cold
xampraw k kd2 pdib vss vss vdd vdd ampraw sky130_fd_sc_hd__and3_1
xrescapture ampraw vss vss vdd vdd rescapture sky130_fd_sc_hd__buf_4
xampd ampraw vss vss vdd vdd ampd sky130_fd_sc_hd__clkdlybuf4s25_1
xampdb ampd vss vss vdd vdd ampdb sky130_fd_sc_hd__inv_2
xampon ampdb vss vss vdd vdd amp sky130_fd_sc_hd__inv_4
xampoff ampd vss vss vdd vdd ampb sky130_fd_sc_hd__inv_4

* GAP
* From the flip switches' opening to capture's rise the Cs and Cf bottom plates are
* shorted p to n, so that the SHA's next hold starts on a load at common mode.
xampd2 ampd vss vss vdd vdd ampd2 sky130_fd_sc_hd__buf_1 $ as long as the flip switches take to open
xgapor clk ampd2 capture pdi vss vss vdd vdd gapor sky130_fd_sc_hd__or4_2 $ a nor4 rose 1 ns late into its load
xgap gapor vss vss vdd vdd gap sky130_fd_sc_hd__inv_4
xgapb gap vss vss vdd vdd gapb sky130_fd_sc_hd__inv_2
xrstb ce gap vss vss vdd vdd rstb sky130_fd_sc_hd__nor2_4
xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_4

* SUB-DAC CONTROL
* hi wins over lo, so that no two reference switches on one plate can close together
xdminus hi lo vss vss vdd vdd dminus sky130_fd_sc_hd__nor2_1
xdzero hi lob vss vss vdd vdd dzero sky130_fd_sc_hd__nor2_1
xgpp ampd hi vss vss vdd vdd gpp sky130_fd_sc_hd__nand2_2
xgpn ampd dminus vss vss vdd vdd gpn sky130_fd_sc_hd__and2_2
xgnp ampd dminus vss vss vdd vdd gnp sky130_fd_sc_hd__nand2_2
xgnn ampd hi vss vss vdd vdd gnn sky130_fd_sc_hd__and2_2
xshort ampd dzero gap vss vss vdd vdd short sky130_fd_sc_hd__a21o_1
xshortb short vss vss vdd vdd shortb sky130_fd_sc_hd__inv_2

* BIAS AND AMPLIFIER
* sp drives the inverting input, so Cf on the p side closes the loop onto resp
xbias vdd vss pdi pdib ibn ibnc ibcmi ibp ibpc bias_ok lifsha_bias
xamp vdd vss sn sp resp resn resp resn vcm vcmi rst rstb amp ampb pdi pdib
+ ibn ibnc ibcmi ibp ibpc vcmfb lifsha_amp_mdac

* SUB-ADC
xsubadc vdd vss inp inn vrefp vrefn eval pdi pdib hi hib lo lob lifsha_subadc

* CAPACITORS
* Cs and Cf of five 0.1 pF units each, 0.5 pF, so that the SHA sees 1 pF a side
xcsp sp bsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5
xcfp sp bfp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5
xcsn sn bsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5
xcfn sn bfn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5

* SUMMING NODES
xtopp sp ce vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 pF to vcmi well inside the hold
xtopn sn ce vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT SWITCHES
* Bootstrapped, because a transmission gate is tens of kilohms at 0.9 V at ss_cold
xinsp vdd vss inp bsp cs csb pdi pdib lifsha_boot_flip $ 0.5 pF in 65 ps at ss_hot
xinfp vdd vss inp bfp cs csb pdi pdib lifsha_boot_flip
xinsn vdd vss inn bsn cs csb pdi pdib lifsha_boot_flip
xinfn vdd vss inn bfn cs csb pdi pdib lifsha_boot_flip

* FLIP AND SHORTS
xflipp vdd vss resp bfp amp ampb pdi pdib lifsha_boot_flip $ the SHA's own flip switch
xflipn vdd vss resn bfn amp ampb pdi pdib lifsha_boot_flip
xshorts vdd vss bsp bsn short shortb pdi pdib lifsha_boot_flip $ D = 0, and the gap
xshortf vdd vss bfp bfn gap gapb pdi pdib lifsha_boot_flip $ gap only
xshorto vdd vss resn resp rst rstb pdi pdib lifsha_boot_clear $ as the SHA's output short

* SUB-DAC
* vrefp needs a PMOS and vrefn an NMOS, each with 0.45 V of overdrive or more at ss_cold
xdacpp bsp gpp vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 250 ohm, its pole far above crossover
xdacpn bsp gpn vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdacnp bsn gnp vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdacnn bsn gnn vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE DECOUPLING
xdec vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50 $ 10 pF, 2 ns with 100 ohm a pin

* WIRE LOADS
cw1 sp vss 15f
cw2 sn vss 15f
cw3 bsp vss 20f
cw4 bfp vss 20f
cw5 bsn vss 20f
cw6 bfn vss 20f
cw7 resp vss 30f
cw8 resn vss 30f
cw9 vrefp vss 20f
cw10 vrefn vss 20f
cw11 inp vss 20f
cw12 inn vss 20f
cw13 ce vss 5f
cw14 cs vss 5f
cw27 csd vss 2f
cw28 gapor vss 2f
cw15 csb vss 5f
cw16 amp vss 5f
cw17 ampb vss 5f
cw18 gap vss 3f
cw19 rst vss 5f
cw20 rstb vss 5f
cw21 short vss 3f
cw22 eval vss 3f
cw23 clk vss 3f
cw24 capture vss 3f
cw25 rescapture vss 5f
.ends lifsha_mdac
