* pm: return ratio of the hold loop, differential at the amplifier inputs and outputs, common mode at the outputs
.include benches/hold_net.inc

vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 low high ibn ibnc ibcmi ibp ibpc bias_ok lifsha_bias
xota vdd 0 gn gp drivep driven outp outn vcm vcmi low high high low low high
+ ibn ibnc ibcmi ibp ibpc vcmfb lifsha_amp
xhold vdd 0 sp sn outp outn vcm vcmi lifsha_hold
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5

* The global hold loop alone passes the amplifier's input gates, so its return ratio is
* taken there. Every loop, the local one through Cm1 too, passes from the output stage
* drains to the outputs. Both use Middlebrook's double injection: a series voltage, then
* a shunt current, injected on the forward side.
vgp sp gp dc 0 ac 0
vgn sn gn dc 0 ac 0
igp 0 gp dc 0 ac 0
ign 0 gn dc 0 ac 0
vzp drivep outp dc 0 ac 0
vzn driven outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* The CMFB control node only has capacitors in hold, so a servo through 10 Gohm gives
* it its operating point. An inductor would do it more cleanly, but ngspice's hsa mode
* stalls the transient with one.
bservo servo 0 v = v(xota.vref) + 10*((v(outp)+v(outn))/2 - 0.9)
rservo servo vcmfb 1e10 noisy=0

* test currents for the local load conductance
io1p 0 xota.o1p dc 0 ac 0
io1n 0 xota.o1n dc 0 ac 0
io2p 0 xota.o2p dc 0 ac 0
io2n 0 xota.o2n dc 0 ac 0

* kicks for the stability run
ikickp 0 outp dc 0 pulse(0 0 1n 0.1n 0.1n 2n 1)
ikickn 0 outn dc 0 pulse(0 0 1n 0.1n 0.1n 2n 1)

.control
set num_threads=1
op
echo "vcmfb_v = $&v(vcmfb)"
let cmfb_offset = 1000*(v(vcmfb)-v(xota.vref))
echo "cmfb_offset_mv = $&cmfb_offset"
let outcm = (v(outp)+v(outn))/2
echo "out_cm_v = $&outcm"
echo "vcmi_v = $&v(vcmi)"

* SUMMING NODES
* The hold state is read at the amplifier's real input common mode only if the servo
* holds the summing nodes' common mode at vcmi. Their difference is the offset that a
* mismatch sample's servo adds.
let sum_offset = 1000*abs((v(sp)+v(sn))/2-v(vcmi))
echo "sp_v = $&v(sp)"
echo "sn_v = $&v(sn)"
echo "sum_offset_mv = $&sum_offset"
if sum_offset > 10
  echo "ERROR: summing nodes' common mode more than 10 mV from vcmi"
  quit 1
end

* DIFFERENTIAL AT THE INPUTS
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
alter @vgn[acphase] = 180
ac dec 40 1e5 3e9
let tvg = -(v(sp)-v(sn))/(v(gp)-v(gn))
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
alter @igp[acmag] = 0.5
alter @ign[acmag] = 0.5
alter @ign[acphase] = 180
ac dec 40 1e5 3e9
let tig = -(i(vgp)-i(vgn))/(i(vgp)-i(vgn)+1)
let tg = (ac1.tvg*tig-1)/(ac1.tvg+tig+2)
let re = real(tg)
let im = imag(tg)
set wr_singlescale
set wr_vecnames
wrdata hold.dat re im
alter @igp[acmag] = 0
alter @ign[acmag] = 0

* DIFFERENTIAL AT THE OUTPUTS
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 40 1e5 3e9
let tvd = -(v(drivep)-v(driven))/(v(outp)-v(outn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 40 1e5 3e9
let tid = -(i(vzp)-i(vzn))/(i(vzp)-i(vzn)+1)
let td = (ac3.tvd*tid-1)/(ac3.tvd+tid+2)
let re = real(td)
let im = imag(td)
wrdata dm.dat re im

* COMMON MODE
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 0
ac dec 40 1e5 3e9
let tvc = -(v(drivep)+v(driven))/(v(outp)+v(outn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 0
ac dec 40 1e5 3e9
let tic = -(i(vzp)+i(vzn))/(i(vzp)+i(vzn)+2)
let tc = (ac5.tvc*tic-1)/(ac5.tvc+tic+2)
let re = real(tc)
let im = imag(tc)
wrdata cm.dat re im
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* LOCAL LOAD CONDUCTANCE
* Differential conductance of the stage 1 and stage 2 nodes with the stage's own input
* held, at 1 Hz where the capacitors carry nothing. The loop stays closed, so two runs
* are superposed: a drive at the input break, then a current into the node.
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
alter @vgn[acphase] = 180
ac lin 1 1 1
let gin = v(gp)-v(gn)
let amp_db = db((v(outp)-v(outn))/gin)
echo "amp_gain_db = $&amp_db"
let g1 = v(xota.o1p)-v(xota.o1n)
let g2 = v(xota.o2p)-v(xota.o2n)
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
alter @io1p[acmag] = 0.5
alter @io1n[acmag] = 0.5
alter @io1n[acphase] = 180
ac lin 1 1 1
let o1_us = 1e6*real(1/(v(xota.o1p)-v(xota.o1n) - ac7.g1*(v(gp)-v(gn))/ac7.gin))
alter @io1p[acmag] = 0
alter @io1n[acmag] = 0
alter @io2p[acmag] = 0.5
alter @io2n[acmag] = 0.5
alter @io2n[acphase] = 180
ac lin 1 1 1
let o2_us = 1e6*real(1/(v(xota.o2p)-v(xota.o2n) - ac7.g2*(v(xota.o1p)-v(xota.o1n))/ac7.g1))
alter @io2p[acmag] = 0
alter @io2n[acmag] = 0
let o1_us = ac8.o1_us
let load_g_us = o1_us
if o2_us < load_g_us
  let load_g_us = o2_us
end
echo "o1_g_us = $&o1_us"
echo "o2_g_us = $&o2_us"
echo "load_g_us = $&load_g_us"

* STABILITY
* A 40 fC kick into the closed hold loop must die away: the late window has to fall
* below a quarter of the early one, and the loop must come back to where it was
* rather than to a rail.
alter @ikickp[pulse] = [ 0 20u 1n 0.1n 0.1n 2n 1 ]
alter @ikickn[pulse] = [ 0 -20u 1n 0.1n 0.1n 2n 1 ]
tran 0.05n 120n
let dmv = v(outp)-v(outn)
meas tran dmfinal avg dmv from=110n to=120n
let dmdev = abs(dmv-dmfinal)
meas tran dmearly max dmdev from=4n to=30n
meas tran dmlate max dmdev from=60n to=110n
let dm_stable = (dmlate lt 0.25*dmearly) and (abs(dmfinal) lt 0.05)
let dm_ratio = dmlate/dmearly
echo "dm_stable = $&dm_stable" > stability.dat
echo "dm_kick_ratio = $&dm_ratio"
alter @ikickn[pulse] = [ 0 20u 1n 0.1n 0.1n 2n 1 ]
tran 0.05n 120n
let cmv = (v(outp)+v(outn))/2
meas tran cmfinal avg cmv from=110n to=120n
let cmdev = abs(cmv-cmfinal)
meas tran cmearly max cmdev from=4n to=30n
meas tran cmlate max cmdev from=60n to=110n
let cm_stable = (cmlate lt 0.25*cmearly) and (abs(cmfinal-0.9) lt 0.1)
let cm_ratio = cmlate/cmearly
echo "cm_stable = $&cm_stable" >> stability.dat
echo "cm_kick_ratio = $&cm_ratio"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
