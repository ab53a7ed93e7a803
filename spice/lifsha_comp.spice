.subckt lifsha_comp vdd vss inp inn thp thn eval q qb

* INPUT PAIRS
* Each side sums an input and a threshold, so the decision is (inp - inn) > (thp - thn)
xtail tail eval vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so the latch regenerates before both drains have fallen
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.8 um2 for a 7 mV offset sigma, about 12 fF on the pin
xthn da thn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthp db thp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
xna xa xb da vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um with the 2 um tail, or the latch lost the input in the MDAC
xnb xb xa db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
* The input drains are precharged too, so no charge of the last decision is left
* to give hysteresis
xra xa eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, 50 ns to precharge and little load on the decision
xrb xb eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrda da eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdb db eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR LATCH
* Buffers isolate the latch nodes, because a gate of the SR latch loads them by a
* capacitance that depends on the last decision, which showed as 12 mV of hysteresis.
* In reset both buffers see vdd, so their load is the same after every decision.
xsa xa vss vss vdd vdd sa sky130_fd_sc_hd__buf_1
xsb xb vss vss vdd vdd sb sky130_fd_sc_hd__buf_1
xset sa qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_2 $ nand2_1 took 0.1 ns longer at ss_cold
xreset sb q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_2

* WIRE LOADS
cw1 xa vss 1f
cw2 xb vss 1f
cw3 da vss 1f
cw4 db vss 1f
cw5 sa vss 1f
cw6 sb vss 1f
cw7 q vss 2f
cw8 qb vss 2f
.ends lifsha_comp

.subckt lifsha_subadc vdd vss inp inn vrefp vrefn eval pd pdb hi hib lo lob

* LADDER
* Eight 20 kohm units, 3 + 2 + 3, put the taps at vcm plus and minus Vref/8
xtop top pd vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ with xbottom 0.3% of the ladder, which narrows the thresholds by as much
xr1 top r1 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr3 r2 taphi vss sky130_fd_pr__res_high_po w=0.35 l=22
xr4 taphi r4 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr5 r4 taplo vss sky130_fd_pr__res_high_po w=0.35 l=22
xr6 taplo r6 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=22
xr8 r7 bottom vss sky130_fd_pr__res_high_po w=0.35 l=22
xbottom bottom pdb vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAP DECOUPLING
* Every tap holds the gates of two threshold devices, which draw charge as eval rises.
* A sag below the inputs' common mode lowers the threshold devices' gm and narrows both
* thresholds (by 10% with 0.46 pF here), so each tap has 2 pF, which leaves a 5 mV sag
* and 1.5 mV of differential kick.
xchi taphi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
xclo taplo vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* COMPARATORS
xhi vdd vss inp inn taphi taplo eval hi hib lifsha_comp
xlo vdd vss inp inn taplo taphi eval lo lob lifsha_comp

* WIRE LOADS
cw1 inp vss 5f
cw2 inn vss 5f
cw3 eval vss 5f
cw4 taphi vss 5f
cw5 taplo vss 5f
.ends lifsha_subadc
