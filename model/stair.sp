* model stair: static transfer at the record's clock, then slewing and settling
.include benches/sha_env.inc

* CLOCK
* Eight warm-up cycles and eighteen level holds at the record's 100 ns, then two cycles of
* 50 ns sampling and 100 ns hold, with hold edges at 2650 ns and 2800 ns, for the step fit
vfast fast 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vslow slow 0 pulse({vdd} 0 2650n 0.2n 0.2n 99.8n 150n)
bclk clks 0 v = time < 2610n ? v(fast) : v(slow)
vpd pds 0 0

* LEVELS: -0.7 V to 0.7 V differential by 0.175 V, each held twice
* A hold carries about 5 uV per volt of the one before it, so each level is read in its
* second hold, after a hold at the same level, as a record's slowly moving input is. The
* first holds give the memory. Each level is set 25 ns before its first hold edge; the
* long holds step from the shorted output to -0.7 V and +0.7 V.
.param step=0.0875
vinp inps 0 pwl(0 0.9 825n 0.9 825.2n {0.9-4*step} 1025n {0.9-4*step} 1025.2n {0.9-3*step}
+ 1225n {0.9-3*step} 1225.2n {0.9-2*step} 1425n {0.9-2*step} 1425.2n {0.9-step}
+ 1625n {0.9-step} 1625.2n 0.9 1825n 0.9 1825.2n {0.9+step} 2025n {0.9+step} 2025.2n {0.9+2*step}
+ 2225n {0.9+2*step} 2225.2n {0.9+3*step} 2425n {0.9+3*step} 2425.2n {0.9+4*step}
+ 2625n {0.9+4*step} 2625.2n {0.9-4*step} 2775n {0.9-4*step} 2775.2n {0.9+4*step})
vinn inns 0 pwl(0 0.9 825n 0.9 825.2n {0.9+4*step} 1025n {0.9+4*step} 1025.2n {0.9+3*step}
+ 1225n {0.9+3*step} 1225.2n {0.9+2*step} 1425n {0.9+2*step} 1425.2n {0.9+step}
+ 1625n {0.9+step} 1625.2n 0.9 1825n 0.9 1825.2n {0.9-step} 2025n {0.9-step} 2025.2n {0.9-2*step}
+ 2225n {0.9-2*step} 2225.2n {0.9-3*step} 2425n {0.9-3*step} 2425.2n {0.9-4*step}
+ 2625n {0.9-4*step} 2625.2n {0.9+4*step} 2775n {0.9+4*step} 2775.2n {0.9-4*step})

.control
set num_threads=1
save clk outp outn inps inns
tran 0.5n 2900n
let outd = v(outp)-v(outn)
let ind = v(inps)-v(inns)
set wr_singlescale
set wr_vecnames
wrdata stair.dat clk outd ind
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
