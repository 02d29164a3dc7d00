// Output register and integrator reset synchroniser of the modulator.
module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic decision,
    output logic \bit ,
    output logic bitb,
    output logic dout,
    output logic reset
);

  // OUTPUT REGISTER
  // This flop is the only logic in the loop. Synthesis places the kit cell by hand, because
  // bitb must come from the same flop's Q_N and never through an extra inverter.
`ifdef SYNTHESIS
  sg13g2_dfrbp_1 bit_register (
      .CLK(clk),
      .D(decision),
      .RESET_B(rst_n),
      .Q(\bit ),
      .Q_N(bitb)
  );
`else
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) \bit <= 1'b0;
    else \bit <= decision;

  assign bitb = ~\bit ;
`endif

  assign dout = \bit ;

  // RESET SYNCHRONISER
  // Reset is asserted at once from RST_N and released on the second rising edge of CLK after
  // RST_N rises.
  logic [1:0] release_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign reset = ~release_sync[1];

endmodule
