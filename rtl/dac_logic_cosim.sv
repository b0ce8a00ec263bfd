// dac_logic wrapper for ngspice d_cosim

`timescale 1ns / 1ps

module dac_logic_cosim (
  input  logic [12:0] pins_in,
  output logic [10:0] pins_out
);

  // Unpack the two vectors
  // pins_in is {EN, TEST_EN, TCLK, CODE[9:0]} and pins_out is {mux_en, code_sel[9:0]}.
  dac_logic logic_core (
    .en       (pins_in[12]),
    .test_en  (pins_in[11]),
    .tclk     (pins_in[10]),
    .code     (pins_in[9:0]),
    .mux_en   (pins_out[10]),
    .code_sel (pins_out[9:0])
  );

endmodule
