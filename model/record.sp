* model record: a part of the sfdr record, 16 holds after 8 of warm-up, from the input phase that the bench gives, with its time points pinned through the sampling edge
.include benches/sha_env.inc

vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 0
vinp inps 0 sin(0.9 0.35 4.53125meg 0 0 {phase})
vinn inns 0 sin(0.9 -0.35 4.53125meg 0 0 {phase})

* SAMPLING-EDGE TIMEPOINTS
* Breakpoints every 50 ps for 1.2 ns from the falling clock edge, past the fall of ph1e
* (below 0.2 V by 0.73 ns at ss_cold), at the same places in every cycle. Without them
* the time step through the edge differs from hold to hold, and its error reads as a
* floor near -90 dBc spread over every bin.
vedge1 edge1 0 pulse(0 1m 50000p 50p 50p 50p 100n)
vedge2 edge2 0 pulse(0 1m 50200p 50p 50p 50p 100n)
vedge3 edge3 0 pulse(0 1m 50400p 50p 50p 50p 100n)
vedge4 edge4 0 pulse(0 1m 50600p 50p 50p 50p 100n)
vedge5 edge5 0 pulse(0 1m 50800p 50p 50p 50p 100n)
vedge6 edge6 0 pulse(0 1m 51000p 50p 50p 50p 100n)
redge1 edge1 0 1k
redge2 edge2 0 1k
redge3 edge3 0 1k
redge4 edge4 0 1k
redge5 edge5 0 1k
redge6 edge6 0 1k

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
