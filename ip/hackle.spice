* hackle macro: analog core, and the sequencer and decimator in co-simulation
.subckt hackle vdda vssa vddd vssd clk pd vin0p vin0n vin1p vin1n vin2p vin2n vrefp vrefn vcm
+ sel1 sel0 scan osr
+ data valid word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 word_valid ch1 ch0 ovr

xcore vdda vssa clk vin0p vin0n vin1p vin1n vin2p vin2n vrefp vrefn vcm
+ mux_sel3 mux_sel2 mux_sel1 mux_sel0 bias_en clk_en int_rst data hackle_core

* digital inputs
* A single threshold at half the supply: with a band between in_low and in_high
* the bridge passes X, and Icarus takes 0-X-1 as two rising edges.
adig_in [clk pd sel1 sel0 scan osr data] [clk_d pd_d sel1_d sel0_d scan_d osr_d data_d] dig_in
.model dig_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* sequencer and decimator, compiled by make rtl
adig [clk_d pd_d sel1_d sel0_d scan_d osr_d data_d]
+ [bias_en_d clk_en_d int_rst_d valid_d mux_sel3_d mux_sel2_d mux_sel1_d mux_sel0_d ch1_d ch0_d
+ word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d
+ word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d word_valid_d ovr_d] dig_logic
.model dig_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hackle_digital.vvp"]

* digital outputs
* Bridge delay and edge stand for a sky130_fd_sc_hd flop and buffer, and the
* resistors for its output stage.
adig_out [bias_en_d clk_en_d int_rst_d valid_d mux_sel3_d mux_sel2_d mux_sel1_d mux_sel0_d
+ ch1_d ch0_d word15_d word14_d word13_d word12_d word11_d word10_d word9_d word8_d word7_d
+ word6_d word5_d word4_d word3_d word2_d word1_d word0_d word_valid_d ovr_d]
+ [bias_en_o clk_en_o int_rst_o valid_o mux_sel3_o mux_sel2_o mux_sel1_o mux_sel0_o ch1_o ch0_o
+ word15_o word14_o word13_o word12_o word11_o word10_o word9_o word8_o word7_o word6_o word5_o
+ word4_o word3_o word2_o word1_o word0_o word_valid_o ovr_o] dig_out
.model dig_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.15n t_fall=0.15n
rbias_en bias_en_o bias_en 1k
rclk_en clk_en_o clk_en 1k
rint_rst int_rst_o int_rst 1k
rvalid valid_o valid 1k
rmux_sel3 mux_sel3_o mux_sel3 1k
rmux_sel2 mux_sel2_o mux_sel2 1k
rmux_sel1 mux_sel1_o mux_sel1 1k
rmux_sel0 mux_sel0_o mux_sel0 1k
rch1 ch1_o ch1 1k
rch0 ch0_o ch0 1k
rword15 word15_o word15 1k
rword14 word14_o word14 1k
rword13 word13_o word13 1k
rword12 word12_o word12 1k
rword11 word11_o word11 1k
rword10 word10_o word10 1k
rword9 word9_o word9 1k
rword8 word8_o word8 1k
rword7 word7_o word7 1k
rword6 word6_o word6 1k
rword5 word5_o word5 1k
rword4 word4_o word4 1k
rword3 word3_o word3 1k
rword2 word2_o word2 1k
rword1 word1_o word1 1k
rword0 word0_o word0 1k
rword_valid word_valid_o word_valid 1k
rovr ovr_o ovr 1k

* wire loads inside the macro
* mux_sel3 to mux_sel0 run to the input multiplexer's gates in the core.
cw_bias_en bias_en vssd 10f
cw_clk_en clk_en vssd 10f
cw_int_rst int_rst vssd 10f
cw_mux_sel3 mux_sel3 vssd 10f
cw_mux_sel2 mux_sel2 vssd 10f
cw_mux_sel1 mux_sel1 vssd 10f
cw_mux_sel0 mux_sel0 vssd 10f
.ends hackle
