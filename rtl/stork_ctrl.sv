module stork_ctrl (
  input  logic       div32,
  input  logic       reset_n,
  input  logic [1:0] div,
  output logic       divout
);

  // ratio select synchroniser, cleared in reset so that no register is left unknown
  logic [1:0] div_meta;
  logic [1:0] div_sync;
  logic [1:0] div_last;

  always_ff @(posedge div32 or negedge reset_n) begin
    if (!reset_n) begin
      div_meta <= 2'b00;
      div_sync <= 2'b00;
      div_last <= 2'b00;
    end else begin
      div_meta <= div;
      div_sync <= div_meta;
      div_last <= div_sync;
    end
  end

  // reset synchroniser: asserted at once, released on the fourth div32 edge or later, once two
  // successive samples of div that both came after reset agree, so that the first code is as
  // clean as every later one
  logic [3:0] reset_chain;
  logic       running;

  always_ff @(posedge div32 or negedge reset_n) begin
    if (!reset_n) begin
      reset_chain <= 4'b0000;
    end else begin
      reset_chain[0] <= 1'b1;
      reset_chain[1] <= reset_chain[0];
      reset_chain[2] <= reset_chain[1];
      reset_chain[3] <= reset_chain[3] || (reset_chain[2] && div_sync == div_last);
    end
  end

  assign running = reset_chain[3];

  // divider
  // every ratio's period divides the 16 states of count, so a code taken as count wraps gives
  // whole periods of the old ratio and then of the new. A code is taken only where two
  // successive samples agree, so bits that settle on adjacent edges never pass as a third code.
  // wrap and take are registered one edge ahead, because the slow corner leaves room for two
  // gates between flip-flops at 1.1 ns.
  logic [3:0] count;
  logic       wrap;
  logic       take;
  logic [1:0] code;

  always_ff @(posedge div32 or negedge running) begin
    if (!running) begin
      count <= 4'd0;
      wrap <= 1'b1;
      take <= 1'b1;
      code <= 2'b00;
      divout <= 1'b0;
    end else begin
      count <= count + 4'd1;
      wrap <= (count == 4'd15);
      take <= (div_sync == div_last);
      if (wrap && take) code <= div_last;
      divout <= !count[code];
    end
  end

endmodule
