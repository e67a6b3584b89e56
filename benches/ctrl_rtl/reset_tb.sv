`timescale 1ps/1ps

module reset_tb;

  localparam int PERIOD = 1200;

  // every register starts unknown; one copy is clocked through its reset, the other's clock
  // starts only after reset_n has risen
  logic       clock = 1'b0;
  logic       idle_clock = 1'b0;
  logic       clock_idle = 1'b1;
  logic       reset_n = 1'b1;
  logic [1:0] div = 2'b00;
  wire        running_divout;
  wire        idle_divout;

  int  unknown_outputs = 0;
  int  samples = 0;
  bit  applied = 1'b0;

  stork_ctrl running (
    .div32  (clock),
    .reset_n(reset_n),
    .div    (div),
    .divout (running_divout)
  );

  stork_ctrl idle (
    .div32  (idle_clock),
    .reset_n(reset_n),
    .div    (div),
    .divout (idle_divout)
  );

  always #(PERIOD / 2) clock = ~clock;
  always @(clock) if (!clock_idle) idle_clock = clock;

  task automatic sample();
    if (applied) begin
      samples++;
      if ($isunknown(running_divout)) begin
        unknown_outputs++;
        if (unknown_outputs <= 10) $display("UNKNOWN at %0t ps: divout of the running copy", $time);
      end
      if ($isunknown(idle_divout)) begin
        unknown_outputs++;
        if (unknown_outputs <= 10) $display("UNKNOWN at %0t ps: divout of the idle copy", $time);
      end
    end
  endtask

  always @(negedge clock) sample();

  initial begin
    repeat (3) @(negedge clock);
    #(PERIOD / 4);
    reset_n = 1'b0;
    applied = 1'b1;
    #1 sample();

    repeat (3) @(negedge clock);
    #(PERIOD / 4);
    div = 2'b11;
    reset_n = 1'b1;
    repeat (2) @(negedge clock);
    clock_idle = 1'b0;

    // every code after the reset
    for (int code = 3; code >= 0; code--) begin
      div = code[1:0];
      repeat (40) @(negedge clock);
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
