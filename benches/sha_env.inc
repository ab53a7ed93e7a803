* SHA under test, its supplies, pads and loads
.include benches/sha_pads.inc

* next stage: 1 pF of MIM per side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=5
cready ready 0 10f $ an ADC input pin
