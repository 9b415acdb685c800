// Self-checking bench for the transition counter, with a reference count kept beside it
`timescale 1ps / 1ps

module counter_bench;

  localparam int Runs = 80;
  localparam int MaxEdges = 200;

  logic       clk = 1'b1;  // latched t6 rests high
  logic       clear = 1'b0;
  logic [5:0] count;

  lapsel_counter dut (.clk(clk), .clear(clear), .count(count));

  integer seed = 1;
  int expected = 0;
  bit known = 0;
  int failures = 0;
  int checks = 0;
  int falls = 0;
  int wraps = 0;
  int falls_in_clear = 0;
  int clears_in_count = 0;

  function automatic int pick(input int low, input int high);
    int unsigned value;
    value = $random(seed);
    return low + int'(value % (high - low + 1));
  endfunction

  task automatic check(input string where);
    if (!known) return;
    checks++;
    if (count !== expected[5:0]) begin
      failures++;
      $display("mismatch at %0d ps (%s): count %b, expected %0d", $time, where, count, expected);
    end
  endtask

  // reference count

  task automatic clock_fall();
    clk = 1'b0;
    falls++;
    if (clear) begin
      falls_in_clear++;
    end else begin
      if (expected == 63) wraps++;
      expected = (expected + 1) % 64;
    end
  endtask

  task automatic clear_rise();
    clear = 1'b1;
    expected = 0;
    known = 1;
  endtask

  // Clock edges fall on multiples of 10 ps and clear edges 5 ps off them, so that no clear
  // edge meets a clock edge in the same time step and the reference stays exact. Checks from
  // one process never share a time step with the other's edges either.
  task automatic clock_run(input int edges);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      #(10 * pick(30, 300));
      check("before a falling edge");
      clock_fall();
      #(10 * pick(30, 300));
      check("before a rising edge");
      clk = 1'b1;
    end
    #10;
    check("end of count");
  endtask

  task automatic clear_pulse(input int start, input int width);
    #(5 + 10 * start);
    check("before clear");
    clear_rise();
    #(10 * width);
    check("before clear falls");
    clear = 1'b0;
    #3;
    check("after clear falls");
  endtask

  initial begin
    // clear rises after time 0; count is unknown before it
    #(10 * pick(10, 100));
    clear_rise();
    #(10 * pick(10, 100));
    check("clear held at start");
    clear = 1'b0;

    for (int run = 0; run < Runs; run++) begin
      int edges;
      // the first run counts past 128 without a clear, so the count wraps twice
      edges = (run == 0) ? 140 : pick(0, MaxEdges);

      // clear between counts, clock at rest, in most runs
      if (run > 0 && pick(0, 3) != 0) begin
        #(10 * pick(10, 100));
        clear_pulse(pick(0, 50), pick(1, 100));
      end

      // a clear at a random instant in the count, often over several clock edges
      if (run > 0 && edges > 0 && pick(0, 1) == 1) begin
        int start;
        int width;
        start = pick(0, edges * 330);
        width = pick(1, 1000);
        clears_in_count++;
        fork
          clock_run(edges);
          clear_pulse(start, width);
        join
      end else begin
        clock_run(edges);
      end
    end

    #1000;
    check("end");
    $display("checks = %0d, falling edges = %0d, wraps = %0d, falling edges under clear = %0d, clears in a count = %0d",
             checks, falls, wraps, falls_in_clear, clears_in_count);
    if (wraps == 0 || falls_in_clear == 0 || clears_in_count == 0) begin
      failures++;
      $display("the stimulus missed a wrap, a falling edge under clear or a clear in a count");
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
