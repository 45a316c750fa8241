* Test input: named devices, a kit resistor, an estimated wire load and a
* subcircuit defined here. device_types must pass it.
* The sizes and junction areas are there to be read: no bench simulates this file.
.subckt inv_named vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a comment with sky130_fd_pr__nfet_01v8_lvt in it
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends inv_named
.subckt top_named vdd vss a y
xi vdd vss a m inv_named
xr m y vss sky130_fd_pr__res_high_po w=0.35 l=10
xc y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_y y vss 5f
.ends top_named
