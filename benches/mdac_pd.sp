* mdac_pd: the MDAC's supply current in power-down, clock stopped high and then low, input at vcm
.include benches/mdac_env.inc
vdd vdd 0 {vdd}
vvcm vcm 0 0.9

* PHASES
xphases vdd 0 clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture lifsha_phases

* PADS
rclk clks clk 50
rpd pds pd 50
rinp inps outp 50
rinn inns outn 50
vclk clks 0 dc {vdd}
vpd pds 0 dc {vdd}
vinp inps 0 0.9
vinn inns 0 0.9

* Nothing switches, so the step may grow to 20 ns
.control
set num_threads=1
save vddm#branch vrefps#branch
tran 1n 2u 0 20n
meas tran ihigh avg vddm#branch from=1.8u to=2u
meas tran irefhigh avg vrefps#branch from=1.8u to=2u
let high_ua = -ihigh*1e6
let ref_high_ua = -irefhigh*1e6
echo "high_ua = $&high_ua"
set high = $&high_ua
set refhigh = $&ref_high_ua

alter vclk dc = 0
tran 1n 2u 0 20n
meas tran ilow avg vddm#branch from=1.8u to=2u
meas tran ireflow avg vrefps#branch from=1.8u to=2u
let low_ua = -ilow*1e6
let ref_low_ua = -ireflow*1e6
echo "low_ua = $&low_ua"
let worst = $high
if low_ua gt worst
  let worst = low_ua
end
let ref_worst = $refhigh
if abs(ref_low_ua) gt abs(ref_worst)
  let ref_worst = ref_low_ua
end
echo "current_ua = $&worst"
echo "reference_ua = $&ref_worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
