// dac_logic reset test

`timescale 1ns / 1ps

module dac_logic_reset_tb;

  localparam real HALF_PERIOD = 2000.0;

  logic       en;
  logic       test_en;
  logic       tclk;
  logic [9:0] code;
  logic       mux_en;
  logic [9:0] code_sel;
  int         unknown = 0;
  int         samples = 0;

  dac_logic dut (.en, .test_en, .tclk, .code, .mux_en, .code_sel);

  // Count unknown output bits
  task automatic sample(input string what);
    int bad;
    samples++;
    bad = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if ($isunknown(code_sel[bit_index])) bad++;
    if ($isunknown(mux_en)) bad++;
    if (bad != 0) $display("unknown outputs %s at %0t: mux_en %b code_sel %b", what, $time, mux_en, code_sel);
    unknown += bad;
  endtask

  initial begin
    // Power up with every register unknown and the clock stopped
    $display("dac_logic_reset_tb: reset with the clock stopped");
    tclk = 1'b0;
    code = 10'd86;
    #(HALF_PERIOD);
    en = 1'b1;
    test_en = 1'b0;
    #1;
    sample("in reset, clock stopped");

    // Run the clock in reset
    $display("dac_logic_reset_tb: reset with the clock running");
    repeat (6) begin
      #(HALF_PERIOD) tclk = 1'b1;
      #(HALF_PERIOD) tclk = 1'b0;
      sample("in reset, clock running");
    end

    // Release and run two whole sequences
    $display("dac_logic_reset_tb: sequence after release");
    test_en = 1'b1;
    repeat (90) begin
      #(HALF_PERIOD) tclk = 1'b1;
      #1 sample("after release");
      #(HALF_PERIOD - 1) tclk = 1'b0;
    end

    // Power down in test mode, with TEST_EN still high
    $display("dac_logic_reset_tb: power-down in test mode");
    en = 1'b0;
    #1 sample("powered down, test mode");
    repeat (6) begin
      #(HALF_PERIOD) tclk = 1'b1;
      #1 sample("powered down, clock running");
      #(HALF_PERIOD - 1) tclk = 1'b0;
    end

    // Power up and run one whole sequence
    $display("dac_logic_reset_tb: sequence after power-up");
    en = 1'b1;
    #1 sample("powered up");
    repeat (45) begin
      #(HALF_PERIOD) tclk = 1'b1;
      #1 sample("after power-up");
      #(HALF_PERIOD - 1) tclk = 1'b0;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
