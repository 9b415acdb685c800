// The transition counter of Lapsel counts the falling edges of the latched ring tap t6 on clk, one per ring period.
// Six toggle flip-flops form a ripple counter: stage 0 toggles on each falling edge of clk and stage k on each
// falling edge of stage k-1, so count rises by one per falling edge and wraps from 63 to 0.
// clear = 1 sets every stage to 0 at once, whatever clk does.
module lapsel_counter (
    input  logic       clk,    // latched ring tap t6; falling edges are counted
    input  logic       clear,  // asynchronous clear, active high
    output logic [5:0] count   // number of falling edges since clear, modulo 64
);

  // ripple[0] is the counted clock and ripple[k+1] is the output of stage k,
  // so stage k is clocked by ripple[k].
  logic [6:0] ripple;
  assign ripple[0] = clk;

  for (genvar k = 0; k < 6; k++) begin : g_stage
    logic q;
    always_ff @(negedge ripple[k] or posedge clear) begin
      if (clear) q <= 1'b0;
      else       q <= ~q;
    end
    assign ripple[k+1] = q;
  end

  assign count = ripple[6:1];

endmodule
