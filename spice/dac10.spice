* dac10 top level

.subckt dac10 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 EN TEST_EN TCLK IBIAS VREF AVDD AVSS VOUT TEST_OUT

* input receivers
* The thresholds sit at mid supply of the 1.62 V minimum. Delays of 100 ps
* replace the bridges' 1 ns defaults.
.model dac10_receiver adc_bridge in_low=0.81 in_high=0.81 rise_delay=1e-10 fall_delay=1e-10
AIN [EN TEST_EN TCLK CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [d_en d_test_en d_tclk d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ dac10_receiver

* sequencer and code mux
* Icarus runs the compiled dac_logic; the first pin of each vector is its MSB.
.model dac10_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dac_logic.vvp"]
ALOGIC [d_en d_test_en d_tclk d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_mux_en d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ dac10_logic

* logic outputs at cell level
* The bridge stands for the last flip-flop or gate of the synthesised logic;
* each signal then passes a transistor-level buf_2 on AVDD.
.model dac10_cell_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-10 t_fall=1e-10
AOUT [d_mux_en d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [a_mux_en a_sel9 a_sel8 a_sel7 a_sel6 a_sel5 a_sel4 a_sel3 a_sel2 a_sel1 a_sel0]
+ dac10_cell_out

* output buffers
XBUFM a_mux_en AVSS AVSS AVDD AVDD MUXEN sky130_fd_sc_hd__buf_2
XBUF0 a_sel0 AVSS AVSS AVDD AVDD SEL0 sky130_fd_sc_hd__buf_2
XBUF1 a_sel1 AVSS AVSS AVDD AVDD SEL1 sky130_fd_sc_hd__buf_2
XBUF2 a_sel2 AVSS AVSS AVDD AVDD SEL2 sky130_fd_sc_hd__buf_2
XBUF3 a_sel3 AVSS AVSS AVDD AVDD SEL3 sky130_fd_sc_hd__buf_2
XBUF4 a_sel4 AVSS AVSS AVDD AVDD SEL4 sky130_fd_sc_hd__buf_2
XBUF5 a_sel5 AVSS AVSS AVDD AVDD SEL5 sky130_fd_sc_hd__buf_2
XBUF6 a_sel6 AVSS AVSS AVDD AVDD SEL6 sky130_fd_sc_hd__buf_2
XBUF7 a_sel7 AVSS AVSS AVDD AVDD SEL7 sky130_fd_sc_hd__buf_2
XBUF8 a_sel8 AVSS AVSS AVDD AVDD SEL8 sky130_fd_sc_hd__buf_2
XBUF9 a_sel9 AVSS AVSS AVDD AVDD SEL9 sky130_fd_sc_hd__buf_2

* analog core
XCORE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 MUXEN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 EN IBIAS VREF AVDD AVSS VOUT TEST_OUT dac_core

.ends dac10
