* model record: a part of the sfdr record, 16 holds after 8 of warm-up, from the input phase that the bench gives, with its time points pinned through the sampling edge
.include benches/sha_env.inc

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0
vinp inps 0 sin(0.9 0.35 4.53125meg 0 0 {phase})
vinn inns 0 sin(0.9 -0.35 4.53125meg 0 0 {phase})

.include model/edge_points.inc

.control
set num_threads=1
save clk outp outn
tran 0.5n 2400n
let outd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat clk outd
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
