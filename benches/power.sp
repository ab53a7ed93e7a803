* power: ten clock cycles converting the sfdr input, after two of warm-up
.include benches/sha_env.inc

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0
vinp inps 0 sin(0.9 0.35 4.53125meg)
vinn inns 0 sin(0.9 -0.35 4.53125meg)

.control
set num_threads=1
save vdd vdd#branch
tran 0.5n 1200n
meas tran isupply avg vdd#branch from=200n to=1200n
meas tran vsupply find v(vdd) at=1u
let mw = -isupply*vsupply*1e3
echo "power_mw = $&mw"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
