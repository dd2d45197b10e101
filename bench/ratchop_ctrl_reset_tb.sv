`timescale 1ns / 1ps

module ratchop_ctrl_reset_tb;

  // RESET CASES
  // Six copies start from unknown state: EN low with rdy low, EN low with rdy
  // high and EN high with rdy low, each with CLK held low and held high. The
  // inputs stay unknown for the first nanosecond, so the reset arrives as an
  // edge from X, as at power-up.
  localparam int CASES = 6;

  logic [CASES-1:0] clk, en, rdy;
  wire [CASES-1:0] ck, pd, rst;
  int checks = 0;
  int unknown = 0;

  for (genvar index = 0; index < CASES; index++) begin : copy
    ratchop_ctrl dut (.clk(clk[index]), .en(en[index]), .rdy(rdy[index]),
                      .ck(ck[index]), .pd(pd[index]), .rst(rst[index]));
  end

  task automatic count_unknown(input string when);
    for (int index = 0; index < CASES; index++) begin
      logic [2:0] outputs;
      outputs = {ck[index], pd[index], rst[index]};
      for (int bit_index = 0; bit_index < 3; bit_index++) begin
        checks++;
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
          unknown++;
          $display("UNKNOWN %s: case %0d (clk %b en %b rdy %b), %s is %b", when, index,
                   clk[index], en[index], rdy[index], bit_index == 2 ? "ck" : bit_index == 1 ? "pd" : "rst",
                   outputs[bit_index]);
        end
      end
    end
  endtask

  initial begin
    #1;
    for (int index = 0; index < CASES; index++) begin
      clk[index] = index % 2;
      en[index] = index / 2 == 2;
      rdy[index] = index / 2 == 1;
    end

    // CLK held
    #1000;
    count_unknown("clock held");

    // CLK at its other level, then back
    clk = ~clk;
    #1000;
    count_unknown("clock toggled once");
    clk = ~clk;
    #1000;
    count_unknown("clock toggled twice");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
