`timescale 1ps/1ps

module stork_ctrl_tb;

  localparam int PERIOD = 1200;

  // a new code is in force at most this many div32 edges after it reaches the pins
  localparam int TAKE_EDGES = 20;

  logic       div32 = 1'b0;
  logic       reset_n = 1'b0;
  logic [1:0] div = 2'b00;
  wire        divout;

  int failures = 0;
  int compares = 0;

  stork_ctrl dut (
    .div32  (div32),
    .reset_n(reset_n),
    .div    (div),
    .divout (divout)
  );

  always #(PERIOD / 2) div32 = ~div32;

  function automatic void fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
  endfunction

  // behavioural reference
  // div is sampled on every div32 edge after reset_n rises. The block leaves reset on the first
  // edge from the fourth on where the samples two and three edges back agree, and divout rises on the next edge and on every sixteenth edge after it. Each of
  // those rises takes the sample three edges back, the first one always and every later one
  // where it agrees with the sample four edges back. With code c divout is high for 2**c edges
  // and low for as many.
  logic       expected = 1'b0;
  int         released = 0;
  int         released_at = 0;
  int         position;
  logic [1:0] reference_code = 2'b00;
  logic [1:0] seen [1:4];

  always @(negedge reset_n) begin
    expected = 1'b0;
    released = 0;
    released_at = 0;
    foreach (seen[index]) seen[index] = 2'b00;
  end

  always @(posedge div32) begin
    if (reset_n) begin
      released++;
      if (released_at == 0) begin
        if (released >= 4 && seen[2] == seen[3]) released_at = released;
      end else begin
        position = (released - released_at - 1) % 16;
        if (position == 0 && (released == released_at + 1 || seen[3] == seen[4])) reference_code = seen[3];
        expected = ((position >> reference_code) & 1) == 0;
      end
      seen[4] = seen[3];
      seen[3] = seen[2];
      seen[2] = seen[1];
      seen[1] = div;
    end
  end

  always @(negedge div32) begin
    compares++;
    if (divout !== expected) fail($sformatf("divout %b, reference %b", divout, expected));
  end

  // pulse monitor: high and low times and rise-to-rise periods, in div32 periods
  realtime last_rise = -1;
  realtime last_fall = -1;
  int      shortest_pulse = 0;
  int      period_a = 0;
  int      period_b = 0;
  int      periods_seen = 0;
  bit      watching = 1'b0;

  function automatic int in_periods(input realtime span);
    int count;
    count = int'(span / PERIOD);
    if (span != count * PERIOD) fail($sformatf("edge %0.1f ps off the div32 grid", span));
    return count;
  endfunction

  always @(posedge divout) begin : rise
    int low;
    int period;
    if (watching && last_fall >= 0) begin
      low = in_periods($realtime - last_fall);
      if (low < shortest_pulse) fail($sformatf("low time of %0d periods", low));
    end
    if (watching && last_rise >= 0) begin
      period = in_periods($realtime - last_rise);
      periods_seen++;
      if (period != period_a && period != period_b)
        fail($sformatf("period of %0d div32 periods, expected %0d or %0d", period, period_a, period_b));
    end
    last_rise = $realtime;
  end

  always @(negedge divout) begin : fall
    int high;
    if (watching && reset_n && last_rise >= 0) begin
      high = in_periods($realtime - last_rise);
      if (high < shortest_pulse) fail($sformatf("high time of %0d periods", high));
    end
    last_fall = $realtime;
  end

  function automatic int ratio(input logic [1:0] code);
    return 2 << code;
  endfunction

  // the monitor judges what follows the next rise, allowing the periods of either code
  task automatic watch(input logic [1:0] old_code, input logic [1:0] new_code);
    @(posedge divout);
    #1;
    period_a = ratio(old_code);
    period_b = ratio(new_code);
    shortest_pulse = (period_a < period_b ? period_a : period_b) / 2;
    periods_seen = 0;
    watching = 1'b1;
  endtask

  // from the next rise on only the new code's period is allowed
  task automatic settle(input logic [1:0] new_code);
    cycles(TAKE_EDGES);
    @(posedge divout);
    #1;
    period_a = ratio(new_code);
  endtask

  task automatic unwatch();
    watching = 1'b0;
  endtask

  // stimulus changes pins a quarter period after a falling edge, away from every sampling edge
  task automatic cycles(input int count);
    repeat (count) @(negedge div32);
    #(PERIOD / 4);
  endtask

  // div moves to the new code one bit at a time, a period apart
  task automatic skewed_change(input logic [1:0] from_code, input logic [1:0] to_code, input int first);
    logic [1:0] between;
    between = from_code;
    between[first] = to_code[first];
    div = between;
    cycles(1);
    div = to_code;
  endtask

  task automatic restart(input logic [1:0] code);
    reset_n = 1'b0;
    #1;
    if (divout !== 1'b0) fail("divout not low at once in reset");
    cycles(2);
    div = code;
    cycles(3);
    if (divout !== 1'b0) fail("divout not low in reset");
    reset_n = 1'b1;
  endtask

  initial begin
    foreach (seen[index]) seen[index] = 2'b00;
    cycles(3);

    // every code from reset
    for (int code = 0; code < 4; code++) begin
      restart(code[1:0]);
      watch(code[1:0], code[1:0]);
      repeat (6) @(posedge divout);
      if (periods_seen != 5) fail($sformatf("code %0d: %0d periods seen", code, periods_seen));
      unwatch();
    end

    // reset asserted at every edge of the count, for every code
    for (int code = 0; code < 4; code++) begin
      for (int offset = 0; offset < 16; offset++) begin
        restart(code[1:0]);
        @(posedge divout);
        cycles(offset);
        reset_n = 1'b0;
        #1;
        if (divout !== 1'b0) fail($sformatf("code %0d offset %0d: divout not low at once in reset", code, offset));
        cycles(2);
        reset_n = 1'b1;
        watch(code[1:0], code[1:0]);
        repeat (3) @(posedge divout);
        unwatch();
      end
    end

    // every change of code, at every edge of the count
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (from == to) continue;
        for (int offset = 0; offset < 16; offset++) begin
          restart(from[1:0]);
          watch(from[1:0], from[1:0]);
          cycles(offset);
          period_b = ratio(to[1:0]);
          shortest_pulse = (ratio(from[1:0]) < ratio(to[1:0]) ? ratio(from[1:0]) : ratio(to[1:0])) / 2;
          div = to[1:0];
          settle(to[1:0]);
          repeat (3) @(posedge divout);
          unwatch();
        end
      end
    end

    // a code change whose bits cross on adjacent edges: the code between never runs
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (from[0] == to[0] || from[1] == to[1]) continue;
        for (int first = 0; first < 2; first++) begin
          for (int offset = 0; offset < 16; offset++) begin
            restart(from[1:0]);
            watch(from[1:0], to[1:0]);
            cycles(offset);
            skewed_change(from[1:0], to[1:0], first);
            settle(to[1:0]);
            repeat (3) @(posedge divout);
            unwatch();
          end
        end
      end
    end

    // the same change as reset_n rises, so that the first code is taken while the bits cross
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (from[0] == to[0] || from[1] == to[1]) continue;
        for (int first = 0; first < 2; first++) begin
          for (int offset = 0; offset < 6; offset++) begin
            restart(from[1:0]);
            cycles(offset);
            skewed_change(from[1:0], to[1:0], first);
            watch(from[1:0], to[1:0]);
            settle(to[1:0]);
            repeat (3) @(posedge divout);
            unwatch();
          end
        end
      end
    end

    $display("compares = %0d", compares);
    $display("failures = %0d", failures);
    $finish;
  end

  // a stuck divout must end the run, not hang it
  initial begin
    #(400000 * PERIOD);
    fail("time-out: the stimulus did not finish");
    $display("compares = %0d", compares);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
