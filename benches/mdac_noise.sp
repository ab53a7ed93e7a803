* mdac_noise: output noise in the MDAC's amplify state referred to its input, and the sampled kT/C
.include benches/mdac_hold.inc
.include build/spice/lifsha_amp_mdac.spice

vdd vdd 0 {vdd}
vvcm vcm 0 0.9
vrefp refp 0 1.15
vrefn refn 0 0.65
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 low high ibn ibnc ibcmi ibp ibpc bias_ok lifsha_bias
xota vdd 0 sn sp drivep driven outp outn vcm vcmi low high high low low high
+ ibn ibnc ibcmi ibp ibpc vcmfb lifsha_amp_mdac
xmdac vdd 0 sp sn outp outn vcm vcmi refp refn mdac_hold
vzp drivep outp dc 0 ac 0
vzn driven outn dc 0 ac 0

* CMFB node servo, noiseless as in pm.sp
bservo servo 0 v = v(xota.vref) + 10*((v(outp)+v(outn))/2 - 0.9)
rservo servo vcmfb 1e10 noisy=0

* CORNER PROBES
btemp kelvin 0 v = temper + 273.15

* Cs and Cf of each side, from the current that a second network at D = +1 draws into
* its summing nodes, held at vcm, when its outputs or its references are driven
xsize vdd 0 sizep sizen sizeout sizeout vcm vcm sizerefp sizerefn mdac_hold code=1
vsizeout sizeout 0 dc 0.9 ac 0
vsizerefp sizerefp 0 dc 1.15 ac 0
vsizerefn sizerefn 0 dc 0.65 ac 0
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
  echo "ERROR: amplify outputs away from 0.9 V"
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

* SUMMING NODES
let sum_offset = 1000*abs((v(sp)+v(sn))/2-v(vcmi))
echo "vcmi_v = $&v(vcmi)"
echo "sum_offset_mv = $&sum_offset"
if sum_offset > 10
  echo "ERROR: summing nodes' common mode more than 10 mV from vcmi"
  quit 1
end

* AMPLIFY NOISE
noise v(outp,outn) vzp dec 20 1k 10g
setplot noise2
let total2 = -1
let total2 = onoise_total^2
if total2 <= 0
  echo "ERROR: no output noise"
  quit 1
end
let onoise_uv = 1e6*sqrt(total2)
echo "onoise_uv = $&onoise_uv"
set onoise_uv = "$&onoise_uv"

* GAIN AND SAMPLING CAPACITORS
alter @vsizeout[acmag] = 1
ac lin 1 1e6 1e6
let cf_pf = -1
let cf_pf = 1e12*(abs(i(vsizep))+abs(i(vsizen)))/2/(2*pi*frequency)
set cf_pf = "$&cf_pf"
alter @vsizeout[acmag] = 0
alter @vsizerefp[acmag] = 1
alter @vsizerefn[acmag] = 1
ac lin 1 1e6 1e6
let cs_pf = -1
let cs_pf = 1e12*(abs(i(vsizep))+abs(i(vsizen)))/2/(2*pi*frequency)
let cf_pf = $cf_pf
if cf_pf < 0.3 | cf_pf > 0.8 | cs_pf < 0.3 | cs_pf > 0.8
  echo "ERROR: Cs or Cf out of range"
  quit 1
end
let gain = (cs_pf+cf_pf)/cf_pf
let sample_pf = cs_pf+cf_pf
echo "cs_pf = $&cs_pf"
echo "cf_pf = $&cf_pf"
echo "gain = $&gain"

* REFERRED TO THE INPUT
* An estimate, .noise in the amplify phase plus the kT/C that the sampling leaves on
* Cs + Cf, because ngspice has no periodic noise analysis
let amp_input_uv = $onoise_uv/gain
let sampled_uv = 1e6*sqrt(2*boltz*$tempk/(sample_pf*1e-12))
let input_uv = sqrt(amp_input_uv^2 + sampled_uv^2)
echo "temp_k = $tempk"
echo "amp_input_uv = $&amp_input_uv"
echo "sampled_uv = $&sampled_uv"
echo "input_uv = $&input_uv"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
