* settle: -0.5 V then +0.5 V held, the second hold stretched to 200 ns
.include benches/sha_env.inc

* the clock stays low after the edge at 750 ns, which stretches the last hold
vclock clock 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
bclk clks 0 v = time < 751n ? v(clock) : 0
vpd pds 0 0

* six warm-up holds at zero, then full-scale steps of opposite sign on the last two
vinp inps 0 pwl(0 0.9 605n 0.9 606n 0.55 705n 0.55 706n 1.25)
vinn inns 0 pwl(0 0.9 605n 0.9 606n 1.25 705n 1.25 706n 0.55)

.control
set num_threads=1
save clk outp outn
tran 0.5n 960n
let outd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk outd
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
