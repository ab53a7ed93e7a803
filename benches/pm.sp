* pm: return ratio of the hold loop, differential and common mode, broken at the outputs
.include benches/hold_net.inc

vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 low high ibn ibnc ibref ibcmi ibp ibpc bias_ok lifsha_bias
xota vdd 0 sn sp drivep driven outp outn vcm vcmi low high high low low high
+ ibn ibnc ibref ibcmi ibp ibpc vcmfb lifsha_amp
xhold vdd 0 sp sn outp outn vcm vcmi lifsha_hold
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5

* Every loop passes from the output stage drains to the outputs. The return ratio is
* taken there by Middlebrook's double injection: a series voltage, then a shunt current.
vzp drivep outp dc 0 ac 0
vzn driven outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* The CMFB control node only has capacitors in hold, so a servo through 10 Gohm gives
* it its operating point. An inductor would do it more cleanly, but ngspice's hsa mode
* stalls the transient with one.
bservo servo 0 v = v(ibref) + 10*((v(outp)+v(outn))/2 - 0.9)
rservo servo vcmfb 1e10 noisy=0

* kicks for the stability run
ikickp 0 outp dc 0 pulse(0 0 1n 0.1n 0.1n 2n 1)
ikickn 0 outn dc 0 pulse(0 0 1n 0.1n 0.1n 2n 1)

.control
set num_threads=1
op
echo "vcmfb_v = $&v(vcmfb)"
let outcm = (v(outp)+v(outn))/2
echo "out_cm_v = $&outcm"
echo "vcmi_v = $&v(vcmi)"

* DIFFERENTIAL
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
let td = (ac1.tvd*tid-1)/(ac1.tvd+tid+2)
let re = real(td)
let im = imag(td)
set wr_singlescale
set wr_vecnames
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
let tc = (ac3.tvc*tic-1)/(ac3.tvc+tic+2)
let re = real(tc)
let im = imag(tc)
wrdata cm.dat re im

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
.endc
.end
