// Serial control register for the tuning banks and the channel enables.
`timescale 1ns / 1ps

module farna_reg (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       sen,
  output logic       sdo,
  output logic [6:0] trim1,
  output logic [7:0] trim2,
  output logic       en1,
  output logic       en2
);

  localparam int WIDTH = 24;
  localparam int STORED = 17;       // bits 23:17 are reserved

  // RESET CODES
  // The only copy in the RTL. benches/board.inc drives the banks at the same
  // codes, and tests/test_reset_code.py holds the two and the benches together.
  localparam logic [6:0] TRIM1_RESET = 7'd46;
  localparam logic [7:0] TRIM2_RESET = 8'd79;
  localparam logic       EN1_RESET = 1'b1;
  localparam logic       EN2_RESET = 1'b0;
  localparam logic [STORED-1:0] RESET_CONTENTS = {EN2_RESET, EN1_RESET, TRIM2_RESET, TRIM1_RESET};

  logic              sen_meta;
  logic              sen_sync;
  logic              sen_last;
  logic              sdi_meta;
  logic              sdi_sync;
  logic [4:0]        count;         // bits shifted while sen is high, held at WIDTH + 1
  logic              load;
  logic [WIDTH-1:0]  shifter;
  logic [WIDTH-1:0]  shifter_next;
  logic [STORED-1:0] contents;
  logic [STORED-1:0] contents_next;

  assign contents = {en2, en1, trim2, trim1};

  // SEN AND SDI STAGES
  // sdi and sen are synchronous to clk and pass the same two stages, so they
  // stay aligned. These flops reset low, the level the pull-downs hold, so a
  // load can start on the first edge after reset release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sen_meta <= 1'b0;
      sen_sync <= 1'b0;
      sen_last <= 1'b0;
      sdi_meta <= 1'b0;
      sdi_sync <= 1'b0;
    end else begin
      sen_meta <= sen;
      sen_sync <= sen_meta;
      sen_last <= sen_sync;
      sdi_meta <= sdi;
      sdi_sync <= sdi_meta;
    end
  end

  // BIT COUNT
  // A copy needs exactly WIDTH bits, so a glitch or a short or long pulse on
  // sen changes no output. The count stops above WIDTH to avoid wrapping back.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= 5'd0;
    else if (!sen_sync)
      count <= 5'd0;
    else if (count <= 5'(WIDTH))
      count <= count + 5'd1;
  end

  assign load = sen_last & ~sen_sync & (count == 5'(WIDTH));

  // SHIFT AND COPY
  // Out of a load the shifter follows the contents, with the reserved bits at
  // 0, so the next load shifts out on sdo exactly what the outputs hold.
  assign contents_next = load ? shifter[STORED-1:0] : contents;
  assign shifter_next = sen_sync ? {shifter[WIDTH-2:0], sdi_sync}
                                 : {{(WIDTH - STORED){1'b0}}, contents_next};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifter <= {{(WIDTH - STORED){1'b0}}, RESET_CONTENTS};
      {en2, en1, trim2, trim1} <= RESET_CONTENTS;
    end else begin
      shifter <= shifter_next;
      {en2, en1, trim2, trim1} <= contents_next;
    end
  end

  assign sdo = shifter[WIDTH-1];

endmodule
