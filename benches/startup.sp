lifsha_bias start-up from a supply ramp and from pd release

* Run 1 ramps the supply over tramp with pd low. Run 2 holds pd high until trel
* with the supply already up. Both runs start from every node at 0 V (uic).
.param tramp=10u trel=20u pdon=0

* Gear integration, because trapezoidal rule rings on source currents and
* the 2% band and the power-down current are read from them.
.option method=gear

* SOURCES
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vload vdl 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 pwl(0 0 {tramp} {pdon*vdd} {trel} {pdon*vdd} {trel+0.2n} 0)
vpdb pdb 0 pwl(0 0 {tramp} {vdd-pdon*vdd} {trel} {vdd-pdon*vdd} {trel+0.2n} {vdd})

xbias vdd 0 pd pdb ip1 ip2 ip3 in1 in2 bias_ok lifsha_bias

* AMPLIFIER LOADS
vsense ip1 d1 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ip2 ip2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ip3 ip3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 in1 in1 vdl vdl sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl5 in2 in2 vdl vdl sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cbok bias_ok 0 5f

.control
set num_threads=1
save vdd bias_ok i(vsense) i(vsup)

* Design current at tt is 10 uA. A final current outside 4 to 16 uA
* (0.4 to 1.6 of design) means a dead or runaway bias, whatever the timing.
let expected = 10
let low_ua = 0.4*expected
let high_ua = 1.6*expected
let ok = 1

* RUN 1 SUPPLY RAMP
tran 1n 14u uic
let iout = i(vsense)*1e6
let ifinal = iout[length(iout)-1]
let outside = (abs(iout - ifinal) gt 0.02*abs(ifinal)) * time
let tlast = vecmax(outside)
let ramp_ns = (tlast - 10u)*1e9
if ramp_ns < 0
  let ramp_ns = 0
end
let final_ramp = ifinal
let vfinal = v(vdd)[length(iout)-1]
let supply_ua = -i(vsup)[length(iout)-1]*1e6
let okfinal = v(bias_ok)[length(iout)-1]
if (final_ramp < low_ua) | (final_ramp > high_ua)
  echo "dead bias: final current after the ramp is outside the band"
  let ok = 0
end
if okfinal < 0.9*vfinal
  echo "bias_ok is not high at the end of the ramp run"
  let ok = 0
end
* bias_ok holds lifsha_ctrl in reset, so it must stay low while the core is dead
let early = (v(bias_ok) gt 0.5*v(vdd)) * (iout lt 0.2*ifinal) * (v(vdd) gt 0.3)
if vecmax(early) > 0
  echo "bias_ok went high during the ramp with the core under a fifth of its current"
  let ok = 0
end

set ramp_v = $&ramp_ns
set final_ramp_v = $&final_ramp
set supply_v = $&supply_ua
set ok_v = $&ok

* RUN 2 PD RELEASE
alterparam tramp=1n
alterparam trel=2u
alterparam pdon=1
reset
tran 0.5n 4u uic
let iout = i(vsense)*1e6
let ifinal = iout[length(iout)-1]
let outside = (abs(iout - ifinal) gt 0.02*abs(ifinal)) * time
let tlast = vecmax(outside)
let release_ns = (tlast - 2u)*1e9
if release_ns < 0
  let release_ns = 0
end
let final_release = ifinal
let vfinal = v(vdd)[length(iout)-1]
let okhigh = (v(bias_ok) gt 0.5*vfinal) * (time lt 2u)
let okrise = (v(bias_ok) lt 0.5*vfinal) * time
let flag_ns = (vecmax(okrise) - 2u)*1e9
let window = (time gt 1.97u) * (time lt 1.99u)
let pd_na = -1e9*mean(i(vsup)*window)/mean(window)
if (final_release < low_ua) | (final_release > high_ua)
  echo "dead bias: final current after pd release is outside the band"
  let ok = 0
end
if vecmax(okhigh) > 0
  echo "bias_ok went high during power-down"
  let ok = 0
end
let early = (v(bias_ok) gt 0.5*vfinal) * (iout lt 0.2*ifinal)
if vecmax(early) > 0
  echo "bias_ok went high after release with the core under a fifth of its current"
  let ok = 0
end

let ramp_ns = $ramp_v
let final_ramp = $final_ramp_v
let supply_ua = $supply_v
if $ok_v = 0
  let ok = 0
end
let time_ns = ramp_ns
if release_ns > time_ns
  let time_ns = release_ns
end
if ok = 0
  let time_ns = 1e9
end

echo "ramp_ns = $&ramp_ns"
echo "release_ns = $&release_ns"
echo "final_ua_ramp = $&final_ramp"
echo "final_ua_release = $&final_release"
echo "expected_ua = $&expected"
echo "flag_ns = $&flag_ns"
echo "supply_ua = $&supply_ua"
echo "pd_na = $&pd_na"
echo "time_ns = $&time_ns"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
