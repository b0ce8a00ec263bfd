// dac_logic self-checking testbench

`timescale 1ns / 1ps

module dac_logic_tb;

  localparam real HALF_PERIOD = 2000.0;

  logic       en = 1'b1;
  logic       test_en = 1'b0;
  logic       tclk = 1'b0;
  logic       clock_on = 1'b1;
  logic [9:0] code = 10'd0;
  logic       mux_en;
  logic [9:0] code_sel;
  int         failures = 0;
  int         checks = 0;

  dac_logic dut (.en, .test_en, .tclk, .code, .mux_en, .code_sel);

  always #(HALF_PERIOD) if (clock_on) tclk = ~tclk;

  // Reference sequence
  // Step n of the sequence is carry n/2, lower code for even n.
  function automatic logic [9:0] expected_code(input int step);
    int index;
    int carry;
    logic [9:0] upper_code;
    index = step % 20;
    carry = index / 2;
    upper_code = (carry == 9) ? 10'd512 : 10'(512 + (1 << carry));
    return (index % 2 == 0) ? upper_code - 10'd1 : upper_code;
  endfunction

  task automatic check(input string what, input logic [9:0] want_code, input logic want_mux);
    checks++;
    if (code_sel !== want_code || mux_en !== want_mux) begin
      failures++;
      $display("FAIL %s at %0t: code_sel %0d mux_en %b, expected %0d and %b",
               what, $time, code_sel, mux_en, want_code, want_mux);
    end
  endtask

  // Check a running sequence
  // Samples are taken mid-period; first_edge is the rising edge that must
  // bring step first_step, counted from the first edge after the call.
  task automatic check_sequence(input string what, input int first_edge, input int codes,
                                input int first_step = 0, input bit stir_code = 1'b0);
    for (int edge_count = 1; edge_count < first_edge; edge_count++) begin
      @(posedge tclk);
      #(HALF_PERIOD);
      check({what, " before start"}, code, 1'b1);
    end
    for (int step = first_step; step < first_step + codes; step++) begin
      for (int period = 0; period < 2; period++) begin
        @(posedge tclk);
        if (stir_code) begin
          #(HALF_PERIOD / 2);
          code = 10'((step * 613 + period * 97 + 5) % 1024);
          #(HALF_PERIOD / 2);
        end else begin
          #(HALF_PERIOD);
        end
        check(what, expected_code(step), 1'b1);
      end
    end
  endtask

  // Stop a hung sequence
  // A wait on an edge of a stopped clock never returns, so the bench ends
  // itself after 1000 periods, about five times its own length.
  initial begin
    #(HALF_PERIOD * 2000);
    failures++;
    $display("FAIL watchdog at %0t: the bench did not finish", $time);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    $display("dac_logic_tb: normal mode");
    repeat (3) @(posedge tclk);
    for (int trial = 0; trial < 64; trial++) begin
      code = 10'((trial * 389 + 17) % 1024);
      #(HALF_PERIOD / 2);
      check("normal mode", code, 1'b0);
    end

    $display("dac_logic_tb: sequence after a mid-period rise");
    code = 10'd300;
    @(negedge tclk);
    test_en = 1'b1;
    #1;
    check("entry", code, 1'b1);
    check_sequence("sequence", 3, 45);

    $display("dac_logic_tb: exit mid-sequence and re-entry");
    #(HALF_PERIOD / 3);
    test_en = 1'b0;
    #1;
    check("exit", code, 1'b0);
    repeat (2) @(posedge tclk);
    #(HALF_PERIOD);
    check("idle", code, 1'b0);
    @(negedge tclk);
    test_en = 1'b1;
    check_sequence("re-entry", 3, 6);

    $display("dac_logic_tb: rise on a clock edge");
    test_en = 1'b0;
    repeat (2) @(negedge tclk);
    @(posedge tclk);
    test_en = 1'b1;
    // The coincident edge may or may not be taken, so the start is either
    // the second or the third edge after it.
    @(posedge tclk);
    #(HALF_PERIOD);
    check("coincident edge, first period", code, 1'b1);
    @(posedge tclk);
    #(HALF_PERIOD);
    if (code_sel === expected_code(0)) begin
      @(posedge tclk);
      #(HALF_PERIOD);
      check("coincident edge, early start hold", expected_code(0), 1'b1);
      check_sequence("coincident edge, early start", 1, 5, 1);
    end else begin
      check("coincident edge, late start", code, 1'b1);
      check_sequence("coincident edge, late start", 1, 5);
    end

    $display("dac_logic_tb: reset with the clock stopped");
    @(negedge tclk);
    clock_on = 1'b0;
    #(HALF_PERIOD * 3);
    test_en = 1'b0;
    #1;
    check("stopped clock, reset", code, 1'b0);
    code = 10'd777;
    #(HALF_PERIOD * 3);
    check("stopped clock, held", code, 1'b0);
    test_en = 1'b1;
    #(HALF_PERIOD * 3);
    check("stopped clock, enabled", code, 1'b1);
    clock_on = 1'b1;
    check_sequence("restarted clock", 3, 4);

    $display("dac_logic_tb: clock stopped mid-sequence");
    check_sequence("before the stop", 1, 3, 4);
    #(HALF_PERIOD / 2);
    clock_on = 1'b0;
    code = 10'd45;
    #(HALF_PERIOD * 7);
    check("stopped in test mode", expected_code(6), 1'b1);
    code = 10'd900;
    #(HALF_PERIOD * 7);
    check("still stopped in test mode", expected_code(6), 1'b1);
    clock_on = 1'b1;
    check_sequence("after the restart", 1, 4, 7);

    $display("dac_logic_tb: CODE changing in test mode");
    check_sequence("code stirred", 1, 14, 11, 1'b1);
    #(HALF_PERIOD / 3);
    code = 10'd123;
    test_en = 1'b0;
    #1;
    check("exit after stirring", 10'd123, 1'b0);
    code = 10'd654;
    #1;
    check("normal mode after stirring", 10'd654, 1'b0);

    $display("dac_logic_tb: power-down in normal mode");
    en = 1'b0;
    for (int trial = 0; trial < 16; trial++) begin
      code = 10'((trial * 211 + 3) % 1024);
      #(HALF_PERIOD / 2);
      check("powered down", 10'd0, 1'b0);
    end
    en = 1'b1;
    #1;
    check("powered up", code, 1'b0);

    $display("dac_logic_tb: EN falling mid-sequence");
    @(negedge tclk);
    test_en = 1'b1;
    check_sequence("before power-down", 3, 5);
    #(HALF_PERIOD / 3);
    en = 1'b0;
    #1;
    check("power-down mid-sequence", 10'd0, 1'b0);

    $display("dac_logic_tb: EN low with TEST_EN high");
    repeat (6) begin
      @(posedge tclk);
      code = ~code;
      #(HALF_PERIOD);
      check("powered down in test mode", 10'd0, 1'b0);
    end
    @(negedge tclk);
    en = 1'b1;
    #1;
    check("power-up in test mode", code, 1'b1);
    check_sequence("sequence after power-up", 3, 4);

    $display("dac_logic_tb: EN rising with the clock stopped");
    @(negedge tclk);
    en = 1'b0;
    clock_on = 1'b0;
    #(HALF_PERIOD * 3);
    check("stopped clock, powered down", 10'd0, 1'b0);
    en = 1'b1;
    #1;
    check("stopped clock, powered up", code, 1'b1);
    code = 10'd333;
    #(HALF_PERIOD * 5);
    check("stopped clock, waiting", 10'd333, 1'b1);
    clock_on = 1'b1;
    check_sequence("clock restarted after power-up", 3, 4);
    test_en = 1'b0;
    #1;
    check("test mode left", 10'd333, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
