// Test-mode sequencer for the FARNA receive front end.
`timescale 1ns / 1ps

module farna_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       step,
  output logic       short_on,
  output logic       tone_on,
  output logic       tone_gnd,
  output logic       mon_on,
  output logic [2:0] state
);

  localparam logic [2:0] NORMAL   = 3'd0;
  localparam logic [2:0] NOISE    = 3'd1;
  localparam logic [2:0] LOOPBACK = 3'd2;
  localparam logic [2:0] BIASMON  = 3'd3;
  localparam logic [2:0] GAP      = 3'd4;

  logic       step_meta;
  logic       step_sync;
  logic       step_last;
  logic       step_edge;
  logic [1:0] target;             // state entered after GAP
  logic [1:0] successor;
  logic [1:0] target_next;
  logic [2:0] state_next;

  // STEP SYNCHRONIZER AND EDGE DETECT
  // These flops reset high, so a step held through reset release reads as
  // a level and not as an edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_meta <= 1'b1;
      step_sync <= 1'b1;
      step_last <= 1'b1;
    end else begin
      step_meta <= step;
      step_sync <= step_meta;
      step_last <= step_sync;
    end
  end

  assign step_edge = step_sync & ~step_last;
  assign successor = state[1:0] + 2'd1;

  // NEXT STATE
  always_comb begin
    state_next  = state;
    target_next = target;
    case (state)
      NORMAL, NOISE, LOOPBACK, BIASMON: begin
        if (step_edge) begin
          state_next  = GAP;
          target_next = successor;
        end
      end
      default: state_next = {1'b0, target};
    endcase
  end

  // STATE AND ENABLE REGISTERS
  // GAP is entered on the third rising clk edge after step rises and the next
  // state on the fourth. No edge is lost in GAP because GAP lasts one cycle
  // and two edges are always at least two cycles apart.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= NORMAL;
      target   <= 2'd0;
      short_on <= 1'b0;
      tone_on  <= 1'b0;
      tone_gnd <= 1'b1;
      mon_on   <= 1'b0;
    end else begin
      state    <= state_next;
      target   <= target_next;
      short_on <= state_next == NOISE;
      tone_on  <= state_next == LOOPBACK;
      tone_gnd <= state_next == NORMAL || state_next == NOISE || state_next == BIASMON;
      mon_on   <= state_next == BIASMON;
    end
  end

endmodule
