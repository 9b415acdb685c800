`timescale 1ps/1fs

// Timed real-number model of the Lapsel TDC. Each ring element is its own process that copies an
// input change to its node after its rising or falling delay, chosen by the input that switched it,
// and the DTC inverter adds the table step of its DAC code. Each tap latch passes a node transition
// on to its tap unless the stop pin rose before the transition's time less the latch's capture
// path, and the counter is the RTL counter clocked by tap 6. eq2_lower_bound gives the interval of
// a code boundary from the same parameters by Eq. (2) of R. Cui and K. Namba, "A Calibration
// Technique for DVMC with Delay Time Controllable Inverter", Section 3.3.
module lapsel_model (
  input  logic       start,
  input  logic       stop,
  input  logic       ctrl,
  input  logic       en,
  input  logic       clear,
  input  logic [7:0] code_p,
  input  logic [7:0] code_n,
  output logic [6:0] tap,
  output logic [5:0] count
);

  // modes and edges
  localparam int Meas = 0;
  localparam int Full = 1;
  localparam int Rise = 0;
  localparam int Fall = 1;

  // arc table: an element arc is base + edge (Rise, Fall), a capture path Capture + 2 node + edge
  localparam int Start = 0;
  localparam int E0B = 1;
  localparam int E0A1 = 3;
  localparam int E1 = 5;
  localparam int E2B = 7;
  localparam int E2A1 = 9;
  localparam int E3 = 11;
  localparam int E4 = 13;
  localparam int E5 = 15;
  localparam int E6 = 17;
  localparam int Capture = 19;
  localparam int ArcCount = 33;

  // A latch shows a node transition on its tap this long after it, so that a negative capture
  // path can still drop a transition that came before the stop pin. Capture paths must stay
  // within TapLatency either way, and the tap is read 10 ns after stop.
  localparam realtime TapLatency = 1000.0;

  // parameters, indexed mode * ArcCount + arc and edge * 256 + code
  real     delay_ps  [0:2*ArcCount-1];
  bit      delay_set [0:2*ArcCount-1];
  real     dtc_ps    [0:511];
  bit      dtc_set   [0:511];
  string   arc_name  [0:ArcCount-1];
  bit      loaded = 1'b0;

  // errors end the simulation
  function automatic void fail(string message);
    $display("error %s", message);
    $fflush();
    $fatal(0);
  endfunction

  function string mode_name(int mode);
    return mode == Meas ? "meas" : "full";
  endfunction

  function string edge_name(int polarity);
    return polarity == Rise ? "rise" : "fall";
  endfunction

  function realtime delay(int mode, int arc);
    if (!delay_set[mode * ArcCount + arc])
      fail($sformatf("parameter %s.%s is not set", mode_name(mode), arc_name[arc]));
    return delay_ps[mode * ArcCount + arc];
  endfunction

  function realtime dtc_step(int polarity, int code);
    if (code == 128)
      return 0.0;
    if (!dtc_set[polarity * 256 + code])
      fail($sformatf("parameter dtc.%s.%0d is not set", edge_name(polarity), code));
    if (!dtc_set[polarity * 256 + 128])
      fail($sformatf("parameter dtc.%s.128 is not set", edge_name(polarity)));
    return dtc_ps[polarity * 256 + code] - dtc_ps[polarity * 256 + 128];
  endfunction

  // DTC inverter: a rising input is starved by code_n, a falling one by code_p
  function realtime dtc_delay(int mode, int polarity, int p, int n);
    return delay(mode, E1 + polarity) + dtc_step(polarity, polarity == Rise ? n : p);
  endfunction

  function realtime capture(int mode, int node, int polarity);
    return delay(mode, Capture + 2 * node + polarity);
  endfunction

  // Delays of one mode and pair of codes, as the ring and Eq. (2) take them. The table is
  // reloaded only when the mode or a code changes, because the simulator spends more on a
  // function call than on the rest of a crossing. Every arc that the mode's ring and its return
  // to rest can take must be set.
  real ring_delay [0:Capture-1];
  int  ring_mode = -1, ring_p = -1, ring_n = -1;

  // T_r(m) and T_f(m) of Eq. (2): the first m elements of a loop entered through fb with a
  // rising or falling input, at index edge * 8 + m
  real loop_delay [0:15];

  // Element i for an input edge, where feedback says the edge came in on A1 (fb) of e0 or e2.
  function realtime element_delay(int i, int polarity, bit feedback);
    case (i)
      0: return ring_delay[(feedback ? E0A1 : E0B) + polarity];
      1: return ring_delay[E1 + polarity];
      2: return ring_delay[(feedback ? E2A1 : E2B) + polarity];
      default: return ring_delay[E3 + 2 * (i - 3) + polarity];
    endcase
  endfunction

  function void load_ring(int mode, int p, int n);
    int first;
    if (mode == ring_mode && p == ring_p && n == ring_n)
      return;
    for (int arc = 0; arc < Capture; arc++)
      if (!(mode == Meas && (arc == E0A1 + Rise || arc == E0A1 + Fall))
          && !(mode == Full && (arc == E2A1 + Rise || arc == E2A1 + Fall)))
        ring_delay[arc] = delay(mode, arc);
    ring_delay[E1 + Rise] = dtc_delay(mode, Rise, p, n);
    ring_delay[E1 + Fall] = dtc_delay(mode, Fall, p, n);

    first = mode == Full ? 0 : 2;
    for (int polarity = 0; polarity < 2; polarity++) begin
      loop_delay[polarity * 8] = 0.0;
      for (int m = 1; m <= 7 - first; m++)
        loop_delay[polarity * 8 + m] = loop_delay[polarity * 8 + m - 1]
            + element_delay(first + m - 1, polarity ^ ((m - 1) % 2), m == 1);
    end
    ring_mode = mode;
    ring_p = p;
    ring_n = n;
  endfunction

  // Eq. (2)

  // Lower boundary of code P: the interval at which crossing P = preamble + M N + m reaches its
  // latch, with loops alternating T_r(M) and T_f(M) from a rising start. The first pass of the
  // loop enters through B, so the B arc replaces the A1 arc once, as t_r(0) bar and t_r(2) bar
  // do in the paper.
  function realtime eq2_lower_bound(int mode, int P, int p, int n);
    int length, preamble, first, loops, m, node;
    realtime interval;

    if (P < 1)
      fail($sformatf("code %0d has no lower boundary", P));
    load_ring(mode, p, n);
    length = mode == Full ? 7 : 5;
    preamble = mode == Full ? 0 : 2;
    first = mode == Full ? 0 : 2;
    loops = (P - preamble) / length;
    m = (P - preamble) % length;

    interval = ring_delay[Start];
    if (mode == Meas && P < 3) begin
      interval += ring_delay[E0B + Rise];
      if (P == 2)
        interval += ring_delay[E1 + Fall];
      node = P - 1;
    end else begin
      if (mode == Meas)
        interval += ring_delay[E0B + Rise] + ring_delay[E1 + Fall];
      interval += element_delay(first, Rise, 1'b0) - element_delay(first, Rise, 1'b1);
      interval += loop_delay[Rise * 8 + length] * ((loops + 1) / 2);
      interval += loop_delay[Fall * 8 + length] * (loops / 2);
      interval += loop_delay[(loops % 2 ? Fall : Rise) * 8 + m];
      node = first + (P - preamble - 1) % length;
    end

    // crossing P has a rising input when P is odd, so its node falls
    return interval - capture(mode, node, P % 2 ? Fall : Rise);
  endfunction

  // parameter file

  function int arc_of(string name);
    for (int arc = 0; arc < ArcCount; arc++)
      if (arc_name[arc] == name)
        return arc;
    return -1;
  endfunction

  initial begin : load
    string path, line, key, value, extra, rest;
    int fd, number, count_read, code;
    real number_value;

    for (int polarity = 0; polarity < 2; polarity++) begin
      for (int i = 0; i < 7; i++)
        arc_name[Capture + 2 * i + polarity] = $sformatf("capture.t%0d.%s", i, edge_name(polarity));
      for (int i = 3; i < 7; i++)
        arc_name[E3 + 2 * (i - 3) + polarity] = $sformatf("e%0d.%s", i, edge_name(polarity));
      arc_name[E0B + polarity] = {"e0.b.", edge_name(polarity)};
      arc_name[E0A1 + polarity] = {"e0.a1.", edge_name(polarity)};
      arc_name[E1 + polarity] = {"e1.", edge_name(polarity)};
      arc_name[E2B + polarity] = {"e2.b.", edge_name(polarity)};
      arc_name[E2A1 + polarity] = {"e2.a1.", edge_name(polarity)};
    end
    arc_name[Start] = "start";

    if (!$value$plusargs("params=%s", path))
      fail("no parameter file given (+params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0)
      fail($sformatf("cannot open parameter file %s", path));

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      if (line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      count_read = $sscanf(line, "%s %s %s", key, value, extra);
      if (count_read < 1 || key.substr(0, 0) == "#")
        continue;
      if (count_read != 2 || $sscanf(value, "%f%s", number_value, extra) != 1)
        fail($sformatf("%s:%0d: unparsed line \"%s\" (expected key and value)",
                       path, number, line));

      // Delays are rounded to the simulator's 1 fs, so that Eq. (2) and the simulation add
      // exactly the same numbers.
      number_value = $floor(number_value * 1000.0 + 0.5) / 1000.0;

      if (key.len() > 5 && (key.substr(0, 4) == "meas." || key.substr(0, 4) == "full.")) begin
        int file_mode, arc, slot;
        file_mode = key.substr(0, 4) == "meas." ? Meas : Full;
        arc = arc_of(key.substr(5, key.len() - 1));
        if (arc < 0)
          fail($sformatf("%s:%0d: unknown key %s", path, number, key));
        slot = file_mode * ArcCount + arc;
        if (delay_set[slot])
          fail($sformatf("%s:%0d: duplicate key %s", path, number, key));
        if (arc >= Capture && (number_value <= -TapLatency || number_value >= TapLatency))
          fail($sformatf("%s:%0d: capture path %s outside the model's limit of %.0f ps",
                         path, number, key, TapLatency));
        delay_ps[slot] = number_value;
        delay_set[slot] = 1'b1;
      end else if (key.len() > 9 && (key.substr(0, 8) == "dtc.rise." || key.substr(0, 8) == "dtc.fall.")) begin
        int polarity;
        polarity = key.substr(4, 7) == "rise" ? Rise : Fall;
        rest = key.substr(9, key.len() - 1);
        if ($sscanf(rest, "%d", code) != 1 || $sformatf("%0d", code) != rest || code > 255)
          fail($sformatf("%s:%0d: unknown key %s", path, number, key));
        if (dtc_set[polarity * 256 + code])
          fail($sformatf("%s:%0d: duplicate key %s", path, number, key));
        dtc_ps[polarity * 256 + code] = number_value;
        dtc_set[polarity * 256 + code] = 1'b1;
      end else begin
        fail($sformatf("%s:%0d: unknown key %s", path, number, key));
      end
    end
    $fclose(fd);
    loaded = 1'b1;
  end

  // ring nodes at rest, and the copies of their transitions on the way to the latches
  logic start_i = 1'b0;
  logic t0 = 1'b1, t1 = 1'b0, t2 = 1'b1, t3 = 1'b0, t4 = 1'b1, t5 = 1'b0, t6 = 1'b1;
  logic late0 = 1'b1, late1 = 1'b0, late2 = 1'b1, late3 = 1'b0, late4 = 1'b1, late5 = 1'b0,
        late6 = 1'b1;
  int   mode;
  assign mode = ctrl ? Meas : Full;

  always @(ctrl)
    if (start !== 1'b0 || start_i !== 1'b0)
      fail("ctrl changed while start is high");

  // Two changes of one node can be scheduled out of order when a short pulse meets unequal
  // rising and falling delays (start falling while the ring runs). Each element therefore holds
  // a change back to the time of the one before it.

  // start input buffer
  realtime start_due = 0.0;
  always @(start) begin : start_buffer
    realtime now, wait_ps;
    if (start === 1'b1) begin
      if (en !== 1'b1)
        fail("en must be 1 when start rises (en = 0 is not modelled)");
      load_ring(mode, code_p, code_n);
    end else if (start !== 1'b0) begin
      fail("start is neither 0 nor 1");
    end
    now = $realtime;
    wait_ps = ring_delay[Start];
    if (start_due - now > wait_ps)
      wait_ps = start_due - now;
    start_due = now + wait_ps;
    start_i <= #(wait_ps) start;
  end

  // e0, OAI21 selector: B is start_i, A1 is fb
  logic    e0_b = 1'b0, e0_next = 1'b1;
  realtime e0_due = 0.0;
  always @(start_i or t6 or ctrl) begin : e0
    logic    value;
    realtime now, wait_ps;
    value = !((t6 || ctrl) && start_i);
    if (value != e0_next) begin
      now = $realtime;
      if (start_i != e0_b)
        wait_ps = ring_delay[E0B + (start_i ? Rise : Fall)];
      else
        wait_ps = ring_delay[E0A1 + (t6 ? Rise : Fall)];
      if (e0_due - now > wait_ps)
        wait_ps = e0_due - now;
      e0_due = now + wait_ps;
      e0_next = value;
      t0 <= #(wait_ps) value;
      late0 <= #(wait_ps + TapLatency) value;
    end
    e0_b = start_i;
  end

  // e1, DTC inverter
  realtime e1_due = 0.0;
  always @(t0) begin : e1
    realtime now, wait_ps;
    now = $realtime;
    wait_ps = ring_delay[E1 + (t0 ? Rise : Fall)];
    if (e1_due - now > wait_ps)
      wait_ps = e1_due - now;
    e1_due = now + wait_ps;
    t1 <= #(wait_ps) !t0;
    late1 <= #(wait_ps + TapLatency) !t0;
  end

  // e2, OAI21 selector: B is t1, A1 is fb
  logic    e2_b = 1'b0, e2_next = 1'b1;
  realtime e2_due = 0.0;
  always @(t1 or t6 or ctrl) begin : e2
    logic    value;
    realtime now, wait_ps;
    value = !((t6 || !ctrl) && t1);
    if (value != e2_next) begin
      now = $realtime;
      if (t1 != e2_b)
        wait_ps = ring_delay[E2B + (t1 ? Rise : Fall)];
      else
        wait_ps = ring_delay[E2A1 + (t6 ? Rise : Fall)];
      if (e2_due - now > wait_ps)
        wait_ps = e2_due - now;
      e2_due = now + wait_ps;
      e2_next = value;
      t2 <= #(wait_ps) value;
      late2 <= #(wait_ps + TapLatency) value;
    end
    e2_b = t1;
  end

  // e3 to e6, plain inverters
  realtime e3_due = 0.0, e4_due = 0.0, e5_due = 0.0, e6_due = 0.0;

  always @(t2) begin : e3
    realtime now, wait_ps;
    now = $realtime;
    wait_ps = ring_delay[E3 + (t2 ? Rise : Fall)];
    if (e3_due - now > wait_ps)
      wait_ps = e3_due - now;
    e3_due = now + wait_ps;
    t3 <= #(wait_ps) !t2;
    late3 <= #(wait_ps + TapLatency) !t2;
  end

  always @(t3) begin : e4
    realtime now, wait_ps;
    now = $realtime;
    wait_ps = ring_delay[E4 + (t3 ? Rise : Fall)];
    if (e4_due - now > wait_ps)
      wait_ps = e4_due - now;
    e4_due = now + wait_ps;
    t4 <= #(wait_ps) !t3;
    late4 <= #(wait_ps + TapLatency) !t3;
  end

  always @(t4) begin : e5
    realtime now, wait_ps;
    now = $realtime;
    wait_ps = ring_delay[E5 + (t4 ? Rise : Fall)];
    if (e5_due - now > wait_ps)
      wait_ps = e5_due - now;
    e5_due = now + wait_ps;
    t5 <= #(wait_ps) !t4;
    late5 <= #(wait_ps + TapLatency) !t4;
  end

  always @(t5) begin : e6
    realtime now, wait_ps;
    now = $realtime;
    wait_ps = ring_delay[E6 + (t5 ? Rise : Fall)];
    if (e6_due - now > wait_ps)
      wait_ps = e6_due - now;
    e6_due = now + wait_ps;
    t6 <= #(wait_ps) !t5;
    late6 <= #(wait_ps + TapLatency) !t5;
  end

  // stop pin
  realtime stop_time = 0.0;
  bit      holding = 1'b0;
  always @(stop) begin
    holding = stop === 1'b1;
    if (holding)
      stop_time = $realtime;
  end

  // tap latches

  // A latch sees each transition of its node TapLatency late (late0 to late6), and takes it when
  // it came before stop plus the capture path of its edge. A latch that runs at the instant stop
  // rises, before the process above, takes its transition, which is right because every capture
  // path lies above -TapLatency.
  function bit taken(int node, logic value);
    longint when, hold;
    when = longint'(($realtime - TapLatency) * 1000.0);
    hold = longint'(stop_time * 1000.0);
    return when - hold < longint'(capture(mode, node, value ? Rise : Fall) * 1000.0);
  endfunction

  logic tap0 = 1'b1, tap1 = 1'b0, tap2 = 1'b1, tap3 = 1'b0, tap4 = 1'b1, tap5 = 1'b0, tap6 = 1'b1;

  always @(late0) if (!holding || taken(0, late0)) tap0 = late0;
  always @(late1) if (!holding || taken(1, late1)) tap1 = late1;
  always @(late2) if (!holding || taken(2, late2)) tap2 = late2;
  always @(late3) if (!holding || taken(3, late3)) tap3 = late3;
  always @(late4) if (!holding || taken(4, late4)) tap4 = late4;
  always @(late5) if (!holding || taken(5, late5)) tap5 = late5;
  always @(late6) if (!holding || taken(6, late6)) tap6 = late6;

  // Lowering stop makes the latches transparent again, so the taps must catch up with nodes
  // that moved while they held.
  always @(negedge stop)
    {tap6, tap5, tap4, tap3, tap2, tap1, tap0} <= #(TapLatency) {t6, t5, t4, t3, t2, t1, t0};

  assign tap = {tap6, tap5, tap4, tap3, tap2, tap1, tap0};

  lapsel_counter counter (
    .clk  (tap6),
    .clear(clear),
    .count(count)
  );

endmodule
