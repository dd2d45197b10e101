// Enable sequencing, reset release and clock gate of the ratchop amplifier.
module ratchop_ctrl (
  input  logic clk,
  input  logic en,
  input  logic rdy,
  output logic ck,
  output logic pd,
  output logic rst
);

  logic go;         // enabled and bias ready
  logic captured;   // go seen on a falling clk edge
  logic running;    // reset released
  logic gate_open;  // clock gate latch

  assign go = en & rdy;
  assign pd = ~en;

  // SYNCHRONISER
  always_ff @(negedge clk or negedge go)
    if (!go) captured <= 1'b0;
    else     captured <= 1'b1;

  always_ff @(posedge clk or negedge go)
    if (!go) running <= 1'b0;
    else     running <= captured;

  assign rst = ~running;

  // CLOCK GATE
  // The latch is transparent while clk is low, so ck starts and stops only
  // with whole pulses; its first rising edge is the edge that releases rst.
  // It clears with the flip-flops, because a clock stopped high after EN falls
  // would otherwise hold ck high in power-down.
  always_latch
    if (!go)       gate_open = 1'b0;
    else if (!clk) gate_open = captured;

  assign ck = clk & gate_open;

endmodule
