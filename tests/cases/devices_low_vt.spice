* Test input: a transmission gate of low-Vt devices, outside the named devices.
* device_types must fail on both transistors.
* The sizes and junction areas are there to be read: no bench simulates this file.
.subckt gate_low_vt vdda vssa in out g gb
xn in g out vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xp in gb out vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
.ends gate_low_vt
