`timescale 1ns / 1ps

module logic_reset;

  localparam real ClockPeriod = 81.38;  // ns, fast range
  localparam int Outputs = 4;

  logic clk = 1'b0;
  logic rst_n;
  logic decision = 1'b1;

  wire \bit , bitb, dout, reset;

  ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .decision(decision),
      .\bit (\bit ),
      .bitb(bitb),
      .dout(dout),
      .reset(reset)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // OUTPUT CHECK
  wire [Outputs-1:0] outputs = {\bit , bitb, dout, reset};
  string names[Outputs] = '{"reset", "dout", "bitb", "bit"};
  logic [Outputs-1:0] unknown = '0;

  task automatic check(input string phase);
    for (int i = 0; i < Outputs; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i]) $display("unknown: %s is %b %s", names[i], outputs[i], phase);
        unknown[i] = 1'b1;
      end
  endtask

  // SEQUENCE
  // rst_n falls from unknown after time zero, because an RTL flop with an asynchronous reset
  // waits for that edge. The first check comes before any rising clock edge, so that a register
  // which only loads a known input on the clock is still seen to lack its reset value.
  initial begin
    #1 rst_n = 1'b0;
    #1 check("before the first clock");
    repeat (4) @(posedge clk);
    #1 check("after 4 clocks in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check("after release");
    $display("outputs_checked: %0d", Outputs);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
