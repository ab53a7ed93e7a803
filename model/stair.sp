* model stair: static transfer, slewing and settling, nine levels held 100 ns each
.include benches/sha_env.inc

* CLOCK: eight warm-up cycles of 100 ns, then 50 ns sampling and 100 ns holds from 850 ns
vfast fast 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vslow slow 0 pulse({vdd} 0 850n 0.2n 0.2n 99.8n 150n)
bclk clks 0 v = time < 800n ? v(fast) : v(slow)
vpd pds 0 0

* LEVELS: -0.7 V to 0.7 V differential by 0.175 V, each set 25 ns before its hold edge
.param step=0.0875
vinp inps 0 pwl(0 0.9 825n 0.9 825.2n {0.9-4*step} 975n {0.9-4*step} 975.2n {0.9-3*step}
+ 1125n {0.9-3*step} 1125.2n {0.9-2*step} 1275n {0.9-2*step} 1275.2n {0.9-step}
+ 1425n {0.9-step} 1425.2n 0.9 1575n 0.9 1575.2n {0.9+step} 1725n {0.9+step} 1725.2n {0.9+2*step}
+ 1875n {0.9+2*step} 1875.2n {0.9+3*step} 2025n {0.9+3*step} 2025.2n {0.9+4*step})
vinn inns 0 pwl(0 0.9 825n 0.9 825.2n {0.9+4*step} 975n {0.9+4*step} 975.2n {0.9+3*step}
+ 1125n {0.9+3*step} 1125.2n {0.9+2*step} 1275n {0.9+2*step} 1275.2n {0.9+step}
+ 1425n {0.9+step} 1425.2n 0.9 1575n 0.9 1575.2n {0.9-step} 1725n {0.9-step} 1725.2n {0.9-2*step}
+ 1875n {0.9-2*step} 1875.2n {0.9-3*step} 2025n {0.9-3*step} 2025.2n {0.9-4*step})

.control
set num_threads=1
save clk outp outn inps inns
tran 0.5n 2160n
let outd = v(outp)-v(outn)
let ind = v(inps)-v(inns)
set wr_singlescale
set wr_vecnames
wrdata stair.dat clk outd ind
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
