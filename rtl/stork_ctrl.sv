module stork_ctrl (
  input  logic       div32,
  input  logic       reset_n,
  input  logic [1:0] div,
  output logic       divout
);

  // ratio select synchroniser
  // it has no reset, so that it holds the pins by the time the counter leaves reset, and a code
  // is taken only where two successive samples agree: bits that settle on different div32
  // edges never pass as a third code
  logic [1:0] div_meta;
  logic [1:0] div_sync;
  logic [1:0] div_last;

  always_ff @(posedge div32) begin
    div_meta <= div;
    div_sync <= div_meta;
    div_last <= div_sync;
  end

  // reset synchroniser: asserted at once, released on the third div32 edge, when div_last holds
  logic [2:0] reset_chain;
  logic       running;

  always_ff @(posedge div32 or negedge reset_n) begin
    if (!reset_n) reset_chain <= 3'b000;
    else          reset_chain <= {reset_chain[1:0], 1'b1};
  end

  assign running = reset_chain[2];

  // half period counter
  // count holds the div32 periods left in this half, less one; a new code takes effect only
  // as a divout period begins, so every period is a whole one of the old code or of the new
  logic [1:0] code;
  logic [1:0] period_code;
  logic [2:0] count;

  assign period_code = (div_sync == div_last) ? div_sync : code;

  always_ff @(posedge div32 or negedge running) begin
    if (!running) begin
      code <= 2'b00;
      count <= 3'd0;
      divout <= 1'b0;
    end else if (count != 3'd0) begin
      count <= count - 3'd1;
    end else if (divout) begin
      divout <= 1'b0;
      count <= (3'd1 << code) - 3'd1;
    end else begin
      divout <= 1'b1;
      code <= period_code;
      count <= (3'd1 << period_code) - 3'd1;
    end
  end

endmodule
