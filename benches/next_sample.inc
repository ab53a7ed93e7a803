* Next stage's sampling switch: the SHA's bootstrap driver on a small switch, with
* estimated wire loads, since it stands for another block
.subckt next_sample vdd vss in out ph1 ph1b pd pdb
xsw out gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for charge injection
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ drive at ss_hot
xdrive vdd vss gate top bottom in ph1 ph1b pd pdb lifsha_boot_drive
cbottom bottom vss 10f
ctop top vss 3f
cgate gate vss 2f
.ends next_sample
