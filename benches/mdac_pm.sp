* mdac_pm: return ratio of the MDAC's amplify loop, differential at the amplifier inputs and outputs, common mode at the outputs
.include benches/mdac_hold.inc
.include build/spice/lifsha_amp_mdac.spice

vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vrefp refp 0 1.15
vrefn refn 0 0.65
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 low high ibn ibnc ibcmi ibp ibpc bias_ok lifsha_bias
xota vdd 0 gn gp drivep driven outp outn vcm vcmi low high high low low high
+ ibn ibnc ibcmi ibp ibpc vcmfb lifsha_amp_mdac
xmdac vdd 0 sp sn outp outn vcm vcmi refp refn mdac_hold

* BREAKS
* Double injection at the input gates and at the output stage drains, as in pm.sp
vgp sp gp dc 0 ac 0
vgn sn gn dc 0 ac 0
igp 0 gp dc 0 ac 0
ign 0 gn dc 0 ac 0
vzp drivep outp dc 0 ac 0
vzn driven outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* CMFB node servo, as in pm.sp
bservo servo 0 v = v(xota.vref) + 10*((v(outp)+v(outn))/2 - 0.9)
rservo servo vcmfb 1e10 noisy=0

* kicks for the stability run
ikickp 0 outp dc 0 pulse(0 0 1n 0.1n 0.1n 2n 1)
ikickn 0 outn dc 0 pulse(0 0 1n 0.1n 0.1n 2n 1)

.control
set num_threads=1
op
let cmfb_offset = 1000*(v(vcmfb)-v(xota.vref))
let outcm = (v(outp)+v(outn))/2
echo "cmfb_offset_mv = $&cmfb_offset"
echo "out_cm_v = $&outcm"
echo "vcmi_v = $&v(vcmi)"
echo "vrefp_v = $&v(xmdac.vrefp)"
echo "vrefn_v = $&v(xmdac.vrefn)"

* SUMMING NODES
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

* STABILITY
* The 40 fC kicks and pass rules of pm.sp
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
