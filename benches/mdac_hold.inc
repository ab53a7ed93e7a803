* Amplify state of the MDAC around lifsha_amp_mdac, for the small-signal benches
* A configuration that lists these cells supplies them and drops the copies included here.
.include spice/lifsha_boot.spice
.include spice/lifsha_bias.spice
.include benches/next_sample.inc

.subckt mdac_hold vdd vss sp sn outp outn vcm vcmi refp refn params: code=0

* CAPACITORS
xcsp sp bsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5
xcfp sp bfp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5
xcsn sn bsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5
xcfn sn bfn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5 mult=5

* FLIP SWITCHES ON
xflipp vdd vss outp bfp vdd vss vss vdd lifsha_boot_flip
xflipn vdd vss outn bfn vdd vss vss vdd lifsha_boot_flip

* SUB-DAC
* code is D, 0 or +1. The benches read the loop at D = 0, because it has 1.5 deg less
* margin than D = +1 at tt. The resistance behind each Cs puts a zero in the feedback
* factor that adds phase near crossover, and the short leaves about 50 ohm there against
* some 300 ohm through a DAC switch and the reference pin.
* The short's common mode only has leakage at DC, so it rests at vcm through 300 Mohm.
vgpp gpp vss {vdd*(1-code)}
vgnn gnn vss {vdd*code}
vshort short vss {vdd*(1-code)}
vshortb shortb vss {vdd*code}
xdacpp bsp gpp vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdacpn bsp vss vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdacnp bsn vdd vrefp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdacnn bsn gnn vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshorts vdd vss bsp bsn short shortb vss vdd lifsha_boot_flip
rbottom bsp vcm 3e8 noisy=0

* SWITCHES OFF
* the inputs rest at vcm while the SHA tracks
xinsp vdd vss vcm bsp vss vdd vss vdd lifsha_boot_flip
xinfp vdd vss vcm bfp vss vdd vss vdd lifsha_boot_flip
xinsn vdd vss vcm bsn vss vdd vss vdd lifsha_boot_flip
xinfn vdd vss vcm bfn vss vdd vss vdd lifsha_boot_flip
xtopp sp vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtopn sn vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshortf vdd vss bfp bfn vss vdd vss vdd lifsha_boot_flip
xshorto vdd vss outn outp vss vdd vss vdd lifsha_boot_clear

* REFERENCES
rrefp refp vrefp 100
rrefn refn vrefn 100
xdec vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=50

* NEXT STAGE SAMPLING
xnextp vdd vss outp heldp vdd vss vss vdd next_sample
xnextn vdd vss outn heldn vdd vss vss vdd next_sample
xheldp heldp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5
xheldn heldn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=5
cheldp heldp vss 5f
cheldn heldn vss 5f

* BOOTSTRAP CHARGE
* As in hold_net.inc, every bootstrapped switch that is on gets vdd across its capacitor
vflipp xflipp.top xflipp.bottom {vdd}
vflipn xflipn.top xflipn.bottom {vdd}
vnextp xnextp.top xnextp.bottom {vdd}
vnextn xnextn.top xnextn.bottom {vdd}
vshorts xshorts.top xshorts.bottom {vdd} $ also its level when off

* WIRE LOADS OF THE MDAC
csump sp vss 15f
csumn sn vss 15f
cbsp bsp vss 20f
cbfp bfp vss 20f
cbsn bsn vss 20f
cbfn bfn vss 20f
coutp outp vss 30f
coutn outn vss 30f
crefp vrefp vss 20f
crefn vrefn vss 20f

* SUMMING NODES AT DC
* Tied to vcmi through 300 Mohm with the mismatch servo, as in hold_net.inc
bdcp dcp vss v = v(vcmi) + {10*MC_MM_SWITCH}*(v(outp)-v(outn))
bdcn dcn vss v = v(vcmi) - {10*MC_MM_SWITCH}*(v(outp)-v(outn))
rsp sp dcp 3e8 noisy=0
rsn sn dcn 3e8 noisy=0
.ends mdac_hold
