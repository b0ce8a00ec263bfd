// dac10 code mux and carry sequencer

`timescale 1ns / 1ps

module dac_logic (
  input  logic       en,
  input  logic       test_en,
  input  logic       tclk,
  input  logic [9:0] code,
  output logic       mux_en,
  output logic [9:0] code_sel
);

  // Release synchroniser
  // TEST_EN low or EN low clears everything at once; the rising edge of
  // their AND passes two flip-flops so that a tester edge coincident with
  // TCLK is never a recovery violation.
  logic test_run;
  assign test_run = en & test_en;

  logic [1:0] release_sync;

  always_ff @(posedge tclk or negedge test_run) begin
    if (!test_run) release_sync <= 2'b00;
    else          release_sync <= {release_sync[0], 1'b1};
  end

  logic running;
  assign running = release_sync[1];

  // Carry index, half select and hold count
  logic [3:0] carry;
  logic       upper;
  logic       hold;
  logic       active;

  always_ff @(posedge tclk or negedge test_run) begin
    if (!test_run) begin
      carry  <= 4'd0;
      upper  <= 1'b0;
      hold   <= 1'b0;
      active <= 1'b0;
    end else if (running) begin
      if (!active) begin
        active <= 1'b1;
        hold   <= 1'b0;
      end else if (!hold) begin
        hold <= 1'b1;
      end else begin
        hold <= 1'b0;
        if (upper) begin
          upper <= 1'b0;
          carry <= (carry == 4'd9) ? 4'd0 : carry + 4'd1;
        end else begin
          upper <= 1'b1;
        end
      end
    end
  end

  // Sequence code
  // Carry k steps from c - 1 to c, with c = 512 + 2^k for k below 9 and
  // c = 512 for the major carry.
  logic [9:0] carry_code;
  logic [9:0] sequence_code;

  always_comb begin
    if (carry == 4'd9) carry_code = 10'd512;
    else               carry_code = 10'd512 + (10'd1 << carry);
    sequence_code = upper ? carry_code : carry_code - 10'd1;
  end

  // Output select
  // Power-down grounds every leg and opens the test mux.
  always_comb begin
    if (!en)          code_sel = 10'd0;
    else if (active)  code_sel = sequence_code;
    else              code_sel = code;
  end
  assign mux_en = test_run;

endmodule
