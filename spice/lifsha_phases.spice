.subckt lifsha_phases vdd vss clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture

* SAMPLE REQUEST
* clk sits on the input next to the output, so the sampling edge sees the shorter PMOS stack
xreqb pd clk vss vss vdd vdd reqb sky130_fd_sc_hd__nor2_2
xreq reqb vss vss vdd vdd req sky130_fd_sc_hd__inv_1

* LATE REQUEST
* Rises a delay after req and falls with it, so that only the end of ph2 moves
xreqdelay1 req vss vss vdd vdd reqdelay1 sky130_fd_sc_hd__clkdlybuf4s50_1
xreqdelay2 reqdelay1 vss vss vdd vdd reqdelay sky130_fd_sc_hd__clkdlybuf4s25_1 ; capture 0.73 ns ahead of ph2 at ff_hot
xreqlate req reqdelay vss vss vdd vdd reqlate sky130_fd_sc_hd__and2_1

* EARLY PHASE
xearly ph2late reqb vss vss vdd vdd early sky130_fd_sc_hd__nor2_2
xearlyb early vss vss vdd vdd earlyb sky130_fd_sc_hd__inv_4
xph1e earlyb vss vss vdd vdd ph1e sky130_fd_sc_hd__inv_8        ; strong NMOS for the sampling edge into 100 fF
xph1eb early vss vss vdd vdd ph1eb sky130_fd_sc_hd__clkinv_8    ; strong PMOS, rises with ph1e falling

* SAMPLING PHASE
* A clock delay buffer sets how far ph1e falls ahead of ph1. dlygate4sd3_1 is not used:
* its 0.42/0.5 um hvt PMOS draws 0.39 uA at ss_hot in the kit's models, in both states.
xahead early vss vss vdd vdd main sky130_fd_sc_hd__clkdlybuf4s50_1
xmainb main vss vss vdd vdd mainb sky130_fd_sc_hd__inv_8        ; drives the inv_16 gate
xph1 mainb vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_16          ; 200 fF, rise under 0.45 ns at ss_hot
xph1b main vss vss vdd vdd ph1b sky130_fd_sc_hd__clkinv_16      ; 200 fF, within 0.07 ns of ph1
xgap1 ph1 vss vss vdd vdd ph1late sky130_fd_sc_hd__clkdlybuf4s50_1

* HOLD PHASE
xhold reqlate ph1late vss vss vdd vdd hold sky130_fd_sc_hd__nor2_2
xholdb hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_8        ; drives the inv_16 gate
xph2 holdb vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_16          ; 200 fF
xph2b hold vss vss vdd vdd ph2b sky130_fd_sc_hd__clkinv_16      ; 200 fF
xgap2 ph2 vss vss vdd vdd ph2late sky130_fd_sc_hd__clkdlybuf4s50_1

* NEXT STAGE
xcapture req ph2b vss vss vdd vdd capture sky130_fd_sc_hd__nor2_4

* POWER-DOWN
xpdi pd vss vss vdd vdd pdi sky130_fd_sc_hd__buf_4              ; 100 fF
xpdib pd vss vss vdd vdd pdib sky130_fd_sc_hd__inv_4            ; 100 fF

* WIRE LOADS
cw1 clk vss 3f
cw2 pd vss 3f
cw3 reqb vss 2f
cw4 req vss 2f
cw5 early vss 3f
cw6 earlyb vss 2f
cw7 main vss 3f
cw8 mainb vss 2f
cw9 hold vss 3f
cw10 holdb vss 2f
cw11 ph1late vss 2f
cw12 ph2late vss 2f
cw13 ph1 vss 5f
cw14 ph1b vss 5f
cw15 ph1e vss 5f
cw16 ph1eb vss 5f
cw17 ph2 vss 5f
cw18 ph2b vss 5f
cw19 pdi vss 5f
cw20 pdib vss 5f
cw21 reqdelay1 vss 2f
cw22 reqdelay vss 2f
cw23 reqlate vss 2f
cw24 capture vss 5f
.ends lifsha_phases
