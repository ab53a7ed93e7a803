* pd: supply current in power-down, clock stopped high and then low, input at vcm
.include benches/sha_env.inc

vclk clks 0 dc {vdd}
vpd pds 0 dc {vdd}
vinp inps 0 0.9
vinn inns 0 0.9

* Nothing switches, so the step may grow to 20 ns; a latch that resolves from the
* operating point still gets the small steps that its own error control asks for
.control
set num_threads=1
save vdd#branch
tran 1n 2u 0 20n
meas tran ihigh avg vdd#branch from=1.8u to=2u
let high_ua = -ihigh*1e6
echo "high_ua = $&high_ua"
set high = $&high_ua

alter vclk dc = 0
tran 1n 2u 0 20n
meas tran ilow avg vdd#branch from=1.8u to=2u
let low_ua = -ilow*1e6
echo "low_ua = $&low_ua"
let worst = $high
if low_ua gt worst
  let worst = low_ua
end
echo "current_ua = $&worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
