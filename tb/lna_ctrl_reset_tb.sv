// Control logic reset test
`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

  logic SCLK = 1'bx;
  logic SDATA = 1'bx;
  logic SEN = 1'bx;
  logic RSTN = 1'bx;
  logic [7:1] u;
  int unknowns = 0;

  lna_ctrl dut (
      .SCLK(SCLK),
      .SDATA(SDATA),
      .SEN(SEN),
      .RSTN(RSTN),
      .u(u)
  );

  // count outputs that are unknown or not code 0
  task automatic count(input string label);
    for (int k = 1; k <= 7; k++) begin
      if (u[k] !== 1'b0) begin
        unknowns++;
        $display("FAIL %s: u%0d is %b", label, k, u[k]);
      end
    end
  endtask

  initial begin
    // assert reset with every other input unknown
    $display("reset with unknown inputs");
    #20 RSTN = 1'b0;
    #20 count("reset asserted");

    // move the unknown inputs under reset
    SCLK = 1'b1;
    SEN = 1'b0;
    SDATA = 1'b1;
    #10 SCLK = 1'bx;
    SEN = 1'bx;
    #10 count("inputs moving under reset");

    // release reset with the port idle
    SCLK = 1'b0;
    SDATA = 1'b0;
    SEN = 1'b1;
    #20 RSTN = 1'b1;
    #20 count("reset released");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
