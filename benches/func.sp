* func: nine-level staircase over the full input range
.include benches/sha_env.inc

* clock high samples; the first hold edge is at 50 ns
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0

* eight warm-up holds at zero, then one level per hold, changed mid-sampling
.param step=0.175
vinp inps 0 pwl(0 0.9 805n 0.9 806n {0.9-2*step} 905n {0.9-2*step} 906n {0.9-1.5*step}
+ 1005n {0.9-1.5*step} 1006n {0.9-step} 1105n {0.9-step} 1106n {0.9-0.5*step}
+ 1205n {0.9-0.5*step} 1206n 0.9 1305n 0.9 1306n {0.9+0.5*step} 1405n {0.9+0.5*step} 1406n {0.9+step}
+ 1505n {0.9+step} 1506n {0.9+1.5*step} 1605n {0.9+1.5*step} 1606n {0.9+2*step})
vinn inns 0 pwl(0 0.9 805n 0.9 806n {0.9+2*step} 905n {0.9+2*step} 906n {0.9+1.5*step}
+ 1005n {0.9+1.5*step} 1006n {0.9+step} 1105n {0.9+step} 1106n {0.9+0.5*step}
+ 1205n {0.9+0.5*step} 1206n 0.9 1305n 0.9 1306n {0.9-0.5*step} 1405n {0.9-0.5*step} 1406n {0.9-step}
+ 1505n {0.9-step} 1506n {0.9-1.5*step} 1605n {0.9-1.5*step} 1606n {0.9-2*step})

.control
set num_threads=1
save clk outp outn inps inns vcm
tran 0.5n 1700n
let outd = v(outp)-v(outn)
let ind = v(inps)-v(inns)
let cmerror = (v(outp)+v(outn))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata func.dat clk outd ind cmerror
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
