`timescale 1ps/1fs

// Conversion server around lapsel_model: one command a line on stdin, one answer a line on stdout.
module lapsel_model_tb;

  localparam int      Stdin = 32'h8000_0000;
  localparam int      Meas = 0;
  localparam int      Full = 1;
  localparam realtime ClearWidth = 1000.0;
  localparam realtime ClearSetup = 2000.0;
  localparam realtime StartHold = 1000.0;
  localparam realtime ReadDelay = 10000.0;
  localparam realtime RestTime = 20000.0;
  localparam realtime HalfFs = 0.0005;
  localparam logic [6:0] RestTaps = 7'b1010101;

  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic       ctrl = 1'b1;
  logic       en = 1'b1;
  logic       clear = 1'b0;
  logic [7:0] code_p = 8'd128;
  logic [7:0] code_n = 8'd128;
  wire  [6:0] tap;
  wire  [5:0] count;

  lapsel_model dut (
    .start (start),
    .stop  (stop),
    .ctrl  (ctrl),
    .en    (en),
    .clear (clear),
    .code_p(code_p),
    .code_n(code_n),
    .tap   (tap),
    .count (count)
  );

  function automatic void fail(string message);
    $display("error %s", message);
    $fflush();
    $fatal(0);
  endfunction

  // argument parsing

  function int parse_mode(string text);
    if (text == "meas")
      return Meas;
    if (text != "full")
      fail($sformatf("unknown mode \"%s\" (must be meas or full)", text));
    return Full;
  endfunction

  function int parse_integer(string text, string what, int low, int high);
    int    value;
    string extra;
    if ($sscanf(text, "%d%s", value, extra) != 1 || $sformatf("%0d", value) != text
        || value < low || value > high)
      fail($sformatf("%s \"%s\" is not an integer in %0d..%0d", what, text, low, high));
    return value;
  endfunction

  function real parse_real(string text, string what);
    real   value;
    string extra;
    if ($sscanf(text, "%f%s", value, extra) != 1)
      fail($sformatf("%s \"%s\" is not a number", what, text));
    return value;
  endfunction

  // decoder as scripts/decode.tcl, -1 for a garbled code
  function int position(int mode, logic [6:0] taps, int loops_counted);
    logic [6:0] q;
    int first, length, m, loops;
    logic last;

    q = taps ^ RestTaps;
    first = mode == Full ? 0 : 2;
    length = 7 - first;
    if (mode == Meas && !(q[0] && q[1]))
      return q[1] || q[6:2] != 0 || loops_counted != 0 ? -1 : q[0];

    last = q[6];
    m = 0;
    while (q[first + m] != last)
      m++;
    for (int j = first + m; j < 7; j++)
      if (q[j] != last)
        return -1;
    if (last && loops_counted == 0)
      return -1;
    loops = last ? 2 * loops_counted - 1 : 2 * loops_counted;
    return first + length * loops + m;
  endfunction

  function void check_rest();
    logic [6:0] nodes;
    nodes = {dut.t6, dut.t5, dut.t4, dut.t3, dut.t2, dut.t1, dut.t0};
    if (dut.start_i !== 1'b0 || nodes !== RestTaps || tap !== RestTaps)
      fail($sformatf("ring not at rest %0.0f ps after start fell (nodes %b, taps %b)",
                     RestTime, nodes, tap));
  endfunction

  task prepare(int mode, int p, int n);
    ctrl = mode == Meas;
    code_p = p;
    code_n = n;
    clear = 1'b1;
    #(ClearWidth);
    clear = 1'b0;
    #(ClearSetup);
  endtask

  // crossing log of ring runs
  bit         recording = 1'b0;
  realtime    start_time = 0.0;
  logic [7:0] shown;

  // Two changes of a node at one instant (a pulse that the ring swallowed) are no crossing, so
  // a node is reported only when it differs from what was reported last.
  function void crossing(int index, string node, logic value);
    if (value !== shown[index]) begin
      shown[index] = value;
      $display("cross %s %s %.3f", node, value ? "rise" : "fall", $realtime - start_time);
    end
  endfunction

  // The monitors wait for a ring run first, so that conversions do not wake them.
  always begin wait (recording); @(dut.start_i) if (recording) crossing(0, "start_i", dut.start_i); end
  always begin wait (recording); @(dut.t0) if (recording) crossing(1, "t0", dut.t0); end
  always begin wait (recording); @(dut.t1) if (recording) crossing(2, "t1", dut.t1); end
  always begin wait (recording); @(dut.t2) if (recording) crossing(3, "t2", dut.t2); end
  always begin wait (recording); @(dut.t3) if (recording) crossing(4, "t3", dut.t3); end
  always begin wait (recording); @(dut.t4) if (recording) crossing(5, "t4", dut.t4); end
  always begin wait (recording); @(dut.t5) if (recording) crossing(6, "t5", dut.t5); end
  always begin wait (recording); @(dut.t6) if (recording) crossing(7, "t6", dut.t6); end

  // conversion with its Eq. (2) self-check
  task convert(int mode, int p, int n, realtime interval);
    realtime stop_time, measured, lower, upper, last;
    logic [6:0] taps;
    int loops_counted, found;

    last = dut.eq2_lower_bound(mode, mode == Full ? 7 * 126 + 7 : 2 + 5 * 126 + 5, p, n);
    if (interval < 0.0 || interval > last)
      fail($sformatf("interval %.3f ps lies outside the counter's range (0 to %.3f ps)",
                     interval, last));
    prepare(mode, p, n);
    start = 1'b1;
    start_time = $realtime;
    #(interval);
    stop = 1'b1;
    stop_time = $realtime;

    // Start falls 1 ns after stop, when every latch holds (the model takes capture paths below
    // 1 ns), so that the ring does not run on for the whole read delay.
    #(StartHold);
    start = 1'b0;
    #(ReadDelay - StartHold);
    taps = tap;
    loops_counted = count;
    stop = 1'b0;
    #(RestTime);
    check_rest();

    // Every clean code must lie in its own Eq. (2) window. A garbled one comes from a window
    // that capture paths invert, and is passed on as it is.
    measured = stop_time - start_time;
    found = position(mode, taps, loops_counted);
    if (found >= 0) begin
      lower = found > 0 ? dut.eq2_lower_bound(mode, found, p, n) : -1.0e30;
      upper = dut.eq2_lower_bound(mode, found + 1, p, n);
      if (!(lower < measured - HalfFs) || upper < measured - HalfFs)
        fail($sformatf("self-check: code %0d at %.3f ps is outside its Eq. (2) window %.3f to %.3f ps",
                       found, measured, lower, upper));
    end

    $display("code %b%b%b%b%b%b%b %0d", taps[0], taps[1], taps[2], taps[3], taps[4], taps[5],
             taps[6], loops_counted);
    $fflush();
  endtask

  task ring(int mode, int p, int n, int loops);
    prepare(mode, p, n);
    shown = {dut.t6, dut.t5, dut.t4, dut.t3, dut.t2, dut.t1, dut.t0, dut.start_i};
    recording = 1'b1;
    start_time = $realtime;
    start = 1'b1;
    repeat (loops) @(dut.t6);
    start = 1'b0;
    #(RestTime);
    recording = 1'b0;
    check_rest();
    $display("done");
    $fflush();
  endtask

  // command loop
  initial begin : server
    string line, command, mode_text, code_p_text, code_n_text, last_text, extra;
    int count_read, mode, p, n, found;

    wait (dut.loaded);
    forever begin
      if ($fgets(line, Stdin) == 0)
        fail("input ended without quit");
      if (line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      count_read = $sscanf(line, "%s %s %s %s %s %s", command, mode_text, code_p_text,
                           code_n_text, last_text, extra);
      if (count_read == 1 && command == "quit")
        $finish(0);
      if (count_read != 5 || (command != "convert" && command != "ring" && command != "check"))
        fail($sformatf("unknown command \"%s\"", line));

      mode = parse_mode(mode_text);
      p = parse_integer(code_p_text, "code_p", 0, 255);
      n = parse_integer(code_n_text, "code_n", 0, 255);
      if (command == "convert") begin
        convert(mode, p, n, parse_real(last_text, "interval"));
      end else if (command == "ring") begin
        ring(mode, p, n, parse_integer(last_text, "loop count", 1, 1000));
      end else begin
        found = parse_integer(last_text, "code", 1, 100000);
        $display("bound %0d %.6f", found, dut.eq2_lower_bound(mode, found, p, n));
        $fflush();
      end
    end
  end

endmodule
