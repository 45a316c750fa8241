* hackle analog core
.subckt hackle_core vdda vssa clk vin0p vin0n vin1p vin1n vin2p vin2n vrefp vrefn vcm sel3 sel2 sel1 sel0
+ bias_en clk_en int_rst data

* bias and power-down levels
xbias vdda vssa bias_en pd pdb ib_int1 ib_int2 ib_quant hackle_bias

* clock phases
xclk vdda vssa clk clk_en ph1 ph1b ph1eb ph2 ph2b ph2eb hackle_clkgen

* input multiplexer, in front of int1's own input switches
xmux vdda vssa vin0p vin0n vin1p vin1n vin2p vin2n vcm sel3 sel2 sel1 sel0 ph1 pdb mxp mxn hackle_mux

* The integrators' ph1e and ph2e pins reach no device inside them, so they sit on
* VSSA and the clock generator drives only the inverted early phases.

* first integrator, loop closed at oa = out
xint1 vdda vssa mxp mxn vrefp vrefn vcm ph1 ph1b vssa ph1eb ph2 ph2b vssa ph2eb d db int_rst
+ v1p v1n v1p v1n vx1p vx1n cmc1 ib_int1 hackle_int1

* second integrator
xint2 vdda vssa v1p v1n vrefp vrefn vcm ph1 ph1b vssa ph1eb ph2 ph2b vssa ph2eb d db int_rst
+ v2p v2n v2p v2n vx2p vx2n cmc2 ib_int2 hackle_int2

* quantizer, retimed at the end of ph1
xquant vdda vssa v2p v2n ph1b d db pd ib_quant hackle_quant

* data pin
rdata d data 50

* estimated wire loads between blocks
cw_ph1 ph1 vssa 40f
cw_ph1b ph1b vssa 40f
cw_ph1eb ph1eb vssa 40f
cw_ph2 ph2 vssa 40f
cw_ph2b ph2b vssa 40f
cw_ph2eb ph2eb vssa 40f
cw_d d vssa 20f
cw_db db vssa 20f
cw_mxp mxp vssa 10f
cw_mxn mxn vssa 10f
cw_v1p v1p vssa 10f
cw_v1n v1n vssa 10f
cw_v2p v2p vssa 10f
cw_v2n v2n vssa 10f
cw_rst int_rst vssa 20f
.ends hackle_core
