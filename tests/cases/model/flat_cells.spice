* Test netlist for the model bench's deck writer, written for tests/meas/bench.test:
* lifsha_flat is a flat extraction, lifsha_nested instances a cell of its own
.subckt lifsha_flat a b
X0 a xsw_gate b b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.15
X1 xsw_top xsw_bottom sky130_fd_pr__cap_mim_m3_1 l=9 w=9
.ends
.subckt lifsha_leaf a b
xm a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt lifsha_nested a b
xsw a b lifsha_leaf
.ends
