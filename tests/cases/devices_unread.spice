* Test input: a plain capacitor, a raw MOSFET and an instance of a subcircuit
* that no file defines. device_types must fail on all three.
* The sizes and junction areas are there to be read: no bench simulates this file.
.subckt top_unread vdd vss a y
c1 y vss 1p
m1 y a vss vss nmos_any w=1u l=1u ad=1p as=1p pd=4u ps=4u
xu a y buffer_nowhere
.ends top_unread
