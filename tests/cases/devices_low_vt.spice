* Test input: a transmission gate of low-Vt devices, outside the named devices.
* device_types must fail on both transistors.
.subckt gate_low_vt vdda vssa in out g gb
xn in g out vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4
xp in gb out vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8
.ends gate_low_vt
