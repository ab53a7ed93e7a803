lifsha_phases non-overlap, ph1e advance, sampling delay, capture timing and power-down state

* SOURCES
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 0 230n 0 230.2n {vdd} 380n {vdd} 380.2n 0)
rpd pdsrc pd 50

xphases vdd 0 clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture lifsha_phases

* LOADS
cph1 ph1 0 200f
cph1b ph1b 0 200f
cph2 ph2 0 200f
cph2b ph2b 0 200f
cph1e ph1e 0 100f
cph1eb ph1eb 0 100f
cpdi pdi 0 100f
cpdib pdib 0 100f
ccapture capture 0 50f $ pin wire and the next stage's switch drivers

.control
set num_threads=1
save vdd clk pd ph1 ph1b ph1e ph1eb ph2 ph2b pdi pdib capture
tran 50p 500n

let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let failed = 0

* EDGES OF THE SECOND CYCLE
* clk rises at 110 ns and falls at 160 ns; a sentinel catches a measure that finds no edge
let sentinel = -1
foreach edge clkfall ph1efall ph1fall ph2rise clkrise ph2fall ph1rise ph1erise ph1bfall ph1brise ph1ebfall ph1ebrise ph2bfall ph2brise capturefall capturerise
  let $edge = sentinel
end
meas tran clkfall when v(clk)=$&vh fall=1 from=150n to=200n
meas tran ph1efall when v(ph1e)=$&vh fall=1 from=150n to=200n
meas tran ph1fall when v(ph1)=$&vh fall=1 from=150n to=200n
meas tran ph2rise when v(ph2)=$&vh rise=1 from=150n to=200n
meas tran ph1ebrise when v(ph1eb)=$&vh rise=1 from=150n to=200n
meas tran ph1brise when v(ph1b)=$&vh rise=1 from=150n to=200n
meas tran ph2bfall when v(ph2b)=$&vh fall=1 from=150n to=200n
meas tran clkrise when v(clk)=$&vh rise=1 from=100n to=150n
meas tran ph2fall when v(ph2)=$&vh fall=1 from=100n to=150n
meas tran ph1rise when v(ph1)=$&vh rise=1 from=100n to=150n
meas tran ph1erise when v(ph1e)=$&vh rise=1 from=100n to=150n
meas tran ph2brise when v(ph2b)=$&vh rise=1 from=100n to=150n
meas tran ph1bfall when v(ph1b)=$&vh fall=1 from=100n to=150n
meas tran ph1ebfall when v(ph1eb)=$&vh fall=1 from=100n to=150n
meas tran capturefall when v(capture)=$&vh fall=1 from=100n to=150n
meas tran capturerise when v(capture)=$&vh rise=1 from=150n to=200n
foreach edge clkfall ph1efall ph1fall ph2rise clkrise ph2fall ph1rise ph1erise ph1bfall ph1brise ph1ebfall ph1ebrise ph2bfall ph2brise capturefall capturerise
  if $edge = sentinel
    echo "no $edge edge found"
    let failed = 1
  end
end

* TIMING
let nonoverlap_ns = 1e9*(ph2rise - ph1fall)
if 1e9*(ph1rise - ph2fall) < nonoverlap_ns
  let nonoverlap_ns = 1e9*(ph1rise - ph2fall)
end
if 1e9*(ph1erise - ph2fall) < nonoverlap_ns
  let nonoverlap_ns = 1e9*(ph1erise - ph2fall)
end
let advance_ns = 1e9*(ph1fall - ph1efall)
let delay_ns = 1e9*(ph1efall - clkfall)
let capture_lead_ns = 1e9*(ph2fall - capturefall)
let short_lead_ns = 1e9*(ph1rise - capturefall)
let next_stage_lead_ns = capture_lead_ns
if short_lead_ns < next_stage_lead_ns
  let next_stage_lead_ns = short_lead_ns
end
let skew = abs(vector(6))
let skew[0] = ph1brise - ph1fall
let skew[1] = ph1bfall - ph1rise
let skew[2] = ph1ebrise - ph1efall
let skew[3] = ph1ebfall - ph1erise
let skew[4] = ph2bfall - ph2rise
let skew[5] = ph2brise - ph2fall
let skew_ns = 1e9*vecmax(abs(skew))

* OUTPUT EDGES
let edge_ns = 0
foreach node ph1 ph1b ph1e ph1eb ph2 ph2b
  let rise10 = sentinel
  let rise90 = sentinel
  let fall90 = sentinel
  let fall10 = sentinel
  meas tran rise10 when v($node)=$&vlo rise=1 from=100n to=200n
  meas tran rise90 when v($node)=$&vhi rise=1 from=100n to=200n
  meas tran fall90 when v($node)=$&vhi fall=1 from=100n to=200n
  meas tran fall10 when v($node)=$&vlo fall=1 from=100n to=200n
  if (rise10 = sentinel) | (rise90 = sentinel) | (fall90 = sentinel) | (fall10 = sentinel)
    echo "no full edge on $node"
    let failed = 1
  end
  if 1e9*(rise90 - rise10) > edge_ns
    let edge_ns = 1e9*(rise90 - rise10)
  end
  if 1e9*(fall10 - fall90) > edge_ns
    let edge_ns = 1e9*(fall10 - fall90)
  end
end

* POWER-DOWN STATE
* pd is high from 230 to 380 ns while clk toggles; the phases must resume on release
let window = (time gt 235n) * (time lt 380n)
let rest = 1 - window
let ph1_min = vecmin(v(ph1)*window + v(vdd)*rest)
let ph1e_min = vecmin(v(ph1e)*window + v(vdd)*rest)
let ph2_max = vecmax(v(ph2)*window)
let pdi_min = vecmin(v(pdi)*window + v(vdd)*rest)
let pdib_max = vecmax(v(pdib)*window)
let capture_max = vecmax(v(capture)*window)
let pd_ok = 1
if (ph1_min < vhi) | (ph1e_min < vhi) | (ph2_max > vlo) | (pdi_min < vhi) | (pdib_max > vlo) | (capture_max > vlo)
  let pd_ok = 0
end
meas tran ph2resume find v(ph2) at=490n
meas tran ph1resume find v(ph1) at=490n
meas tran captureresume find v(capture) at=490n
if (ph2resume < vhi) | (ph1resume > vlo) | (captureresume < vhi)
  echo "phases did not resume after pd release"
  let pd_ok = 0
end

if failed = 1
  echo "a timing measure failed"
  quit 1
end
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "advance_ns = $&advance_ns"
echo "delay_ns = $&delay_ns"
echo "capture_lead_ns = $&capture_lead_ns"
echo "short_lead_ns = $&short_lead_ns"
echo "next_stage_lead_ns = $&next_stage_lead_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "pd_ok = $&pd_ok"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
