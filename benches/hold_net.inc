* Hold state of the SHA around lifsha_amp, for the small-signal benches
* A configuration that lists these cells supplies them and drops the copies included here.
.include spice/lifsha_boot.spice
.include spice/lifsha_sampler.spice
.include spice/lifsha_bias.spice

.subckt lifsha_hold vdd vss sp sn outp outn vcm vcmi

* SAMPLER IN HOLD
* ph1 = ph1e = 0, ph2 = 1, pd = 0, each with its complement; the inputs rest at vcm
xbootp vdd vss vcm ap vss vdd vss vdd lifsha_boot
xbootn vdd vss vcm an vss vdd vss vdd lifsha_boot
xsampler vdd vss ap an sp sn outp outn vcm vcmi vss vdd vss vdd vdd vss vss vdd lifsha_sampler

* BOOTSTRAP CHARGE
* A bootstrap capacitor has no DC operating point, so each switch that is on in hold gets
* the vdd that the precharge leaves across its capacitor. The sources name the plates by
* their flattened inner names, and short the capacitor for .ac and .noise, where it is
* about ten times the gate it drives.
vflipap xsampler.xflipap.top xsampler.xflipap.bottom {vdd}
vflipdp xsampler.xflipdp.top xsampler.xflipdp.bottom {vdd}
vflipan xsampler.xflipan.top xsampler.xflipan.bottom {vdd}
vflipdn xsampler.xflipdn.top xsampler.xflipdn.bottom {vdd}

* WIRE LOADS OF THE TOP LEVEL
ctopp ap vss 15f
ctopn an vss 15f
csump sp vss 10f
csumn sn vss 10f
coutp outp vss 30f
coutn outn vss 30f

* SUMMING NODES AT DC
* They rest at vcmi through 300 Mohm, a pole near 180 Hz, below the lowest frequency
* read. ngspice puts 1e-12 S beside every junction, so a much weaker tie leaves the
* operating point to gmin and leakage: through 1 Gohm the junction leakage at ff_hot
* already moved them 9 mV. In a mismatch sample (MC_MM_SWITCH = 1) a differential servo
* from the outputs joins them, so that an amplifier with offset finds the hold state
* rather than a rail.
bdcp dcp vss v = v(vcmi) + {10*MC_MM_SWITCH}*(v(outp)-v(outn))
bdcn dcn vss v = v(vcmi) - {10*MC_MM_SWITCH}*(v(outp)-v(outn))
rsp sp dcp 3e8 noisy=0
rsn sn dcn 3e8 noisy=0
.ends lifsha_hold
