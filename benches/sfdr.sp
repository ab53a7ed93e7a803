* sfdr: 4.53125 MHz at 1.4 Vpp differential, 64 coherent holds after 8 of warm-up
.include benches/sha_env.inc

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0
vinp inps 0 sin(0.9 0.35 4.53125meg)
vinn inns 0 sin(0.9 -0.35 4.53125meg)

.control
set num_threads=1
save clk outp outn
tran 0.5n 7200n
let outd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat clk outd
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
