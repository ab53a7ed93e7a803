* settle: -0.5 V then +0.5 V held, the second hold stretched to 400 ns
.include benches/sha_env.inc

* the clock stays low after the edge at 950 ns, which stretches the last hold
vclock clock 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
bclk clks 0 v = time < 951n ? v(clock) : 0
vpd pds 0 0

* full-scale steps of opposite sign on the last two holds
vinp inps 0 pwl(0 0.9 805n 0.9 806n 0.55 905n 0.55 906n 1.25)
vinn inns 0 pwl(0 0.9 805n 0.9 806n 1.25 905n 1.25 906n 0.55)

.control
set num_threads=1
save clk outp outn
tran 0.5n 1350n
let outd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk outd
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
