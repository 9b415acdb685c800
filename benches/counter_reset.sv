// Reset test of the transition counter: no count bit may be unknown once clear has risen
`timescale 1ps / 1ps

module counter_reset;

  logic       clk = 1'bx;  // latch 6 is unknown at power-up
  logic       clear = 1'b0;
  logic [5:0] count;

  lapsel_counter dut (.clk(clk), .clear(clear), .count(count));

  int samples = 0;
  int unknown = 0;

  task automatic sample(input string where);
    samples++;
    if ($isunknown(count)) begin
      unknown++;
      $display("unknown count %b at %0d ps (%s)", count, $time, where);
    end
  endtask

  initial begin
    // count is unknown until clear rises
    #500 clk = 1'b1;
    #500 clear = 1'b1;
    #1 sample("1 ps after clear rose");
    #99 sample("100 ps after clear rose");

    // clock edges under clear
    repeat (3) begin
      #400 clk = 1'b0;
      #1 sample("after a falling edge under clear");
      #400 clk = 1'b1;
      #1 sample("after a rising edge under clear");
    end
    #1000 clear = 1'b0;
    #1 sample("after clear fell");

    // past the wrap, sampled after each edge and between edges
    repeat (70) begin
      #300 clk = 1'b0;
      #1 sample("1 ps after a falling edge");
      #299 sample("300 ps after a falling edge");
      #300 clk = 1'b1;
      #1 sample("1 ps after a rising edge");
    end

    // clear again in the middle of a count
    #150 clear = 1'b1;
    #1 sample("after a clear in a count");
    #300 clear = 1'b0;
    #1 sample("after that clear fell");
    repeat (5) begin
      #300 clk = 1'b0;
      #1 sample("after a falling edge");
      #300 clk = 1'b1;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
