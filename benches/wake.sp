* wake: clock running, full-scale dc input, pd held for 300 ns and released at four phases of the clock period
.include benches/sha_env.inc

.param release=300n
vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vpd pds 0 pwl(0 {vdd} {release} {vdd} {release+0.2n} 0)
vinp inps 0 1.25
vinn inns 0 0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run starts from the operating point with pd high, which stands for a long
* power-down; three clock cycles of pd then clock the phases and the logic into it.
* releases 0, 25, 50 and 75 ns after a rising clock edge; $step[1] stands for $step
* because ngspice reads the dot after it as part of the name
* Each run stops 1.3 us after its release, so that a hold marked at 1 us still has
* three marked holds after it to be judged against
foreach step 0 1 2 3
  let release = 300e-9 + $step*25e-9
  let stop = release + 1.3e-6
  alterparam release = $&release
  reset
  save clk outp outn vcm ready xsha.bias_ok
  tran 0.5n $&stop
  let outd = v(outp)-v(outn)
  let cmerror = (v(outp)+v(outn))/2 - v(vcm)
  let bias_ok = v(xsha.bias_ok)
  wrdata wake$step[1].dat clk outd cmerror ready bias_ok
  destroy
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
