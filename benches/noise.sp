* noise: integrated output noise in hold, each stage's share, and the sampled kT/C
.include benches/hold_net.inc

vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 low high ibn ibnc ibcmi ibp ibpc bias_ok lifsha_bias
xota vdd 0 sn sp drivep driven outp outn vcm vcmi low high high low low high
+ ibn ibnc ibcmi ibp ibpc vcmfb lifsha_amp
xhold vdd 0 sp sn outp outn vcm vcmi lifsha_hold
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5

* loop closed through 0 V, which also carries the beta test
vzp drivep outp dc 0 ac 0
vzn driven outn dc 0 ac 0

* CMFB node servo, noiseless as in the stability bench
bservo servo 0 v = v(xota.vref) + 10*((v(outp)+v(outn))/2 - 0.9)
rservo servo vcmfb 1e10 noisy=0

* CORNER PROBES
btemp kelvin 0 v = temper + 273.15

* C1 + CD of each side, from the current that a second hold network draws into its
* summing nodes, held at vcm, when its outputs are driven
xsize vdd 0 sizep sizen sizeout sizeout vcm vcm lifsha_hold
vsizeout sizeout 0 dc 0.9 ac 0
vsizep sizep vcm dc 0
vsizen sizen vcm dc 0

.control
set num_threads=1

* OPERATING POINT
op
* zeros fail the checks below if a vector is missing
let vsupply = 0
let outcm = 0
let outdm = 1
let o1cm = 0
let o2cm = 0
let tempk = 0
let vsupply = v(vdd)
let outcm = (v(outp)+v(outn))/2
let outdm = abs(v(outp)-v(outn))
let o1cm = (v(xota.o1p)+v(xota.o1n))/2
let o2cm = (v(xota.o2p)+v(xota.o2n))/2
let tempk = v(kelvin)
echo "out_cm_v = $&outcm"
echo "o1_cm_v = $&o1cm"
echo "o2_cm_v = $&o2cm"
if abs(outcm-0.9) > 0.05 | outdm > 0.01
  echo "ERROR: hold outputs away from 0.9 V"
  quit 1
end
if o1cm < 0.15 | o1cm > vsupply-0.15 | o2cm < 0.15 | o2cm > vsupply-0.15
  echo "ERROR: o1 or o2 railed"
  quit 1
end
if tempk < 200 | tempk > 400
  echo "ERROR: temperature not read"
  quit 1
end
set tempk = "$&tempk"
echo "vcmi_v = $&v(vcmi)"
* SUMMING NODES
* The hold state is read at the amplifier's real input common mode only if the servo
* holds the summing nodes' common mode at vcmi. Their difference is the offset that a
* mismatch sample's servo adds.
let sum_offset = 1000*abs((v(sp)+v(sn))/2-v(vcmi))
echo "sp_v = $&v(sp)"
echo "sn_v = $&v(sn)"
echo "sum_offset_mv = $&sum_offset"
if sum_offset > 10
  echo "ERROR: summing nodes' common mode more than 10 mV from vcmi"
  quit 1
end

* HOLD NOISE
* The per-device vectors in noise2 exist only with the summary count (the last 1).
noise v(outp,outn) vzp dec 20 1k 10g 1
setplot noise2
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
let total2 = -1
let total2 = onoise_total^2

* Device vectors are named with dots, so they are quoted, and $d[1] stands for $d
* because ngspice reads a following dot as part of the variable's name.

* SAMPLER BY NAME
* A drawn sampler or input switch is simulated from its extraction, whose devices are
* renumbered, so the sampler's share is named on the schematic only.
let sampler_named = 0
set found = "$?&onoise_total.m.xhold.xbootp.xsw.msky130_fd_pr__nfet_01v8"
let sampler_named = sampler_named + $found
set found = "$?&onoise_total.m.xhold.xsampler.xbpp.msky130_fd_pr__nfet_01v8"
let sampler_named = sampler_named + $found
if sampler_named > 0.5 & sampler_named < 1.5
  echo "ERROR: the input switches and the sampler are not both found by name"
  quit 1
end
let sampler = -1
if sampler_named > 1.5
  let sampler = 0
  foreach cell xhold.xbootp xhold.xbootn xhold.xsampler.xflipap xhold.xsampler.xflipdp xhold.xsampler.xflipan xhold.xsampler.xflipdn xhold.xsampler.xclearp xhold.xsampler.xclearn xhold.xsampler.xshort
    let sampler = sampler + "onoise_total.m.$cell[1].xsw.$nfet"^2
    foreach d xtop xup1 xup2 xpass
      let sampler = sampler + "onoise_total.m.$cell[1].xdrive.$d[1].$pfet"^2
    end
    foreach d xlow xlowpd xcasc xoff xoffpd xstart1 xstart2 xstartpd xhold xin
      let sampler = sampler + "onoise_total.m.$cell[1].xdrive.$d[1].$nfet"^2
    end
  end
  foreach d xhold.xsampler.xclampapp xhold.xsampler.xclampanp xhold.xsampler.xclampdpp xhold.xsampler.xclampdnp
    let sampler = sampler + "onoise_total.m.$d[1].$pfet"^2
  end
  foreach d xhold.xsampler.xbpp xhold.xsampler.xbpn xhold.xsampler.xclampapn xhold.xsampler.xclampann xhold.xsampler.xclampdpn xhold.xsampler.xclampdnn
    let sampler = sampler + "onoise_total.m.$d[1].$nfet"^2
  end
end

let bias = 0
foreach d xbias.xm3 xbias.xm4 xbias.xmp1 xbias.xmp2 xbias.xmp3 xbias.xmpu xbias.xmpc xbias.xmfs xbias.xmsp xbias.xmop1 xbias.xmop2
  let bias = bias + "onoise_total.m.$d[1].$pfet"^2
end
foreach d xbias.xm1 xbias.xm2 xbias.xmn1 xbias.xmn2 xbias.xmdet xbias.xminj xbias.xmnc xbias.xmkc xbias.xmsn xbias.xmon1 xbias.xmon2
  let bias = bias + "onoise_total.m.$d[1].$nfet"^2
end
let bias = bias + "onoise_total_r.xbias.xr1.rbody"^2 + "onoise_total_r.xbias.xr1.rhead"^2
let bias = bias + "onoise_total_r.xbias.xrs.rbody"^2 + "onoise_total_r.xbias.xrs.rhead"^2

* AMPLIFIER BY NAME
* An extracted amplifier has its devices renumbered, so its stages can be named on the
* schematic only. One device of each stage is looked up first. The lookup goes through
* set, because "if $?&name" warns about a missing vector and that voids the run.
let named = 0
set found = "$?&onoise_total.m.xota.xm1a.msky130_fd_pr__pfet_01v8"
let named = named + $found
set found = "$?&onoise_total.m.xota.xm6p.msky130_fd_pr__pfet_01v8"
let named = named + $found
set found = "$?&onoise_total.m.xota.xm9p.msky130_fd_pr__pfet_01v8"
let named = named + $found
if named > 0.5 & named < 2.5
  echo "ERROR: some amplifier stages are found by name and some are not"
  quit 1
end

let amp = -1
if named > 2.5
  * The amplifier's devices by stage and kind; the stage shares and the device lines
  * below both read these lists.
  set s1_pfet = ( xm0 xm1a xm1b xm4p xm4n xm5p xm5n xdbp xdbpc )
  set s1_nfet = ( xm2p xm2n xm3p xm3n xdbn xdbnc )
  set s1_res = ( xr1p xr1n )
  set s2_pfet = ( xm6p xm6n )
  set s2_nfet = ( xm7p xm7n )
  set s2_res = ( xr2p xr2n )
  * stage 3 with the CMFB
  set s3_pfet = ( xm9p xm9n xrp xsw1pp xsw1np xsw2pp xsw2np xsw3pp xsw3np xsw4pp xsw4np )
  set s3_nfet = ( xm8p xm8n xm10p xm10n xrn xrt xsw1pn xsw1nn xsw2pn xsw2nn xsw3p xsw3n xsw4p xsw4n )
  * resets, clamps and the vcmi generator
  set sw_pfet = ( xrs1p xpd1 xpd2 xpd3 xpd4 xcmi xcmion )
  set sw_nfet = ( xrs1n xrs2n xpd5 xpd6 xpd7 xpd8 xpd9 xpd10 xpd11 xpd12 xpd13 xpd14 xcmis xdcmi )

  let stage1 = 0
  foreach d $s1_pfet
    let stage1 = stage1 + "onoise_total.m.xota.$d[1].$pfet"^2
  end
  foreach d $s1_nfet
    let stage1 = stage1 + "onoise_total.m.xota.$d[1].$nfet"^2
  end
  foreach d $s1_res
    let stage1 = stage1 + "onoise_total_r.xota.$d[1].rbody"^2 + "onoise_total_r.xota.$d[1].rhead"^2
  end

  let stage2 = 0
  foreach d $s2_pfet
    let stage2 = stage2 + "onoise_total.m.xota.$d[1].$pfet"^2
  end
  foreach d $s2_nfet
    let stage2 = stage2 + "onoise_total.m.xota.$d[1].$nfet"^2
  end
  foreach d $s2_res
    let stage2 = stage2 + "onoise_total_r.xota.$d[1].rbody"^2 + "onoise_total_r.xota.$d[1].rhead"^2
  end

  let stage3 = 0
  foreach d $s3_pfet
    let stage3 = stage3 + "onoise_total.m.xota.$d[1].$pfet"^2
  end
  foreach d $s3_nfet
    let stage3 = stage3 + "onoise_total.m.xota.$d[1].$nfet"^2
  end

  let switch = 0
  foreach d $sw_pfet
    let switch = switch + "onoise_total.m.xota.$d[1].$pfet"^2
  end
  foreach d $sw_nfet
    let switch = switch + "onoise_total.m.xota.$d[1].$nfet"^2
  end

  * A device missing from every group, or named twice, shows up here.
  let amp = stage1 + stage2 + stage3 + switch
  let closure = (amp + sampler + bias)/total2
  echo "group_closure = $&closure"
  if sampler_named < 1.5
    echo "ERROR: the amplifier is named but the sampler is not"
    quit 1
  end
  if total2 <= 0 | abs(closure-1) > 0.01
    echo "ERROR: shares do not add up to onoise_total"
    quit 1
  end

  let stage1_uv = 1e6*sqrt(stage1)
  let stage2_uv = 1e6*sqrt(stage2)
  let stage3_uv = 1e6*sqrt(stage3)
  let switch_uv = 1e6*sqrt(switch)

  * BY DEVICE
  * Each amplifier device's integrated output noise with its flicker part (the rest is
  * thermal: channel, gate and terminal resistances), and each current source's,
  * cascode's and gain device's Vds and Vdsat at the operating point, with its current
  * in uA. The lines are text; meas/noise.tcl sorts them and prints the smallest margin.
  foreach d $s1_pfet $s2_pfet $s3_pfet $sw_pfet
    let dtot = 1e6*"onoise_total.m.xota.$d[1].$pfet"
    let dfl = 1e6*"onoise_total.m.xota.$d[1].$pfet[1].1overf"
    echo "device $d $&dtot $&dfl"
  end
  foreach d $s1_nfet $s2_nfet $s3_nfet $sw_nfet
    let dtot = 1e6*"onoise_total.m.xota.$d[1].$nfet"
    let dfl = 1e6*"onoise_total.m.xota.$d[1].$nfet[1].1overf"
    echo "device $d $&dtot $&dfl"
  end
  foreach d $s1_res $s2_res
    let dtot = 1e6*sqrt("onoise_total_r.xota.$d[1].rbody"^2 + "onoise_total_r.xota.$d[1].rhead"^2)
    let dfl = 1e6*sqrt("onoise_total_r.xota.$d[1].rbody_1overf"^2 + "onoise_total_r.xota.$d[1].rhead_1overf"^2)
    echo "device $d $&dtot $&dfl"
  end
  foreach d xm0 xm1a xm1b xm4p xm4n xm5p xm5n xm6p xm6n xm9p xm9n
    let dvds = abs(@m.xota.$d[1].$pfet[1][vds])
    let dsat = abs(@m.xota.$d[1].$pfet[1][vdsat])
    let did = 1e6*abs(@m.xota.$d[1].$pfet[1][id])
    echo "headroom $d $&dvds $&dsat $&did"
  end
  foreach d xm2p xm2n xm3p xm3n xm7p xm7n xm8p xm8n xm10p xm10n
    let dvds = abs(@m.xota.$d[1].$nfet[1][vds])
    let dsat = abs(@m.xota.$d[1].$nfet[1][vdsat])
    let did = 1e6*abs(@m.xota.$d[1].$nfet[1][id])
    echo "headroom $d $&dvds $&dsat $&did"
  end

  echo "stage1_uv = $&stage1_uv"
  echo "stage2_uv = $&stage2_uv"
  echo "stage3_uv = $&stage3_uv"
  echo "switch_uv = $&switch_uv"
else
  if sampler_named > 1.5
    echo "note: the stage shares are not available on the extracted amplifier; amp_uv is what the sampler and the bias leave of onoise_total"
    let amp = total2 - sampler - bias
  else
    echo "note: the stage shares are not available on the extracted amplifier, sampler and input switches; path_uv is what the bias leaves of onoise_total"
    let path = total2 - bias
    if total2 <= 0 | path <= 0 | bias <= 0
      echo "ERROR: a noise share is not positive"
      quit 1
    end
    let path_uv = 1e6*sqrt(path)
    echo "path_uv = $&path_uv"
  end
end

let bias_uv = 1e6*sqrt(bias)
echo "bias_uv = $&bias_uv"
if amp > -0.5
  if total2 <= 0 | amp <= 0 | sampler <= 0 | bias <= 0
    echo "ERROR: a noise share is not positive"
    quit 1
  end
  let sampler_uv = 1e6*sqrt(sampler)
  let amp_uv = 1e6*sqrt(amp)
  echo "sampler_uv = $&sampler_uv"
  echo "amp_uv = $&amp_uv"
end
let onoise_uv = 1e6*sqrt(total2)
echo "onoise_uv = $&onoise_uv"
set onoise_uv = "$&onoise_uv"

* FEEDBACK FACTOR AND SAMPLING CAPACITORS
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
alter @vsizeout[acmag] = 1
ac lin 1 1e6 1e6
let beta = -1
let sample_pf = -1
let beta = real((v(sp)-v(sn))/(v(outp)-v(outn)))
let sample_pf = 1e12*(abs(i(vsizep))+abs(i(vsizen)))/2/(2*pi*frequency)
if beta < 0.3 | beta > 1
  echo "ERROR: feedback factor out of range"
  quit 1
end
if sample_pf < 1 | sample_pf > 10
  echo "ERROR: C1 + CD out of range"
  quit 1
end

* SAMPLED NOISE AND TOTAL
* The total is an estimate: .noise in hold plus the kT/C that the bottom-plate switch
* samples, because ngspice has no periodic noise analysis.
let ktc_uv = 1e6*sqrt(2*boltz*$tempk/(beta*sample_pf*1e-12))
let total_uv = sqrt($onoise_uv^2 + ktc_uv^2)
echo "temp_k = $tempk"
echo "sample_pf = $&sample_pf"
echo "beta = $&beta"
echo "ktc_uv = $&ktc_uv"
echo "total_uv = $&total_uv"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
