// Gain-step control of the LNA
`timescale 1ns / 1ps

module lna_ctrl (
    input  logic       SCLK,
    input  logic       SDATA,
    input  logic       SEN,
    input  logic       RSTN,
    output logic [7:1] u
);

  localparam logic [3:0] GAIN_ADDRESS = 4'h1;
  localparam logic [3:0] FRAME_BITS = 4'd8;

  // count and shift the frame on SCLK
  logic [7:0] shift;
  logic [3:0] count;
  logic       opened;

  // hold the gain register on SEN
  logic [1:0] gain;
  logic       closed;

  // A frame is open while opened and closed differ. Each flag is written on
  // its own clock and read on the other one only while it is still, because
  // SCLK never rises near an edge of SEN.
  logic frame_open;
  assign frame_open = opened ^ closed;

  // shift in while SEN is low
  always_ff @(posedge SCLK or negedge RSTN) begin
    if (!RSTN) begin
      shift  <= 8'h00;
      count  <= 4'd0;
      opened <= 1'b0;
    end else if (!SEN) begin
      shift <= {shift[6:0], SDATA};
      if (!frame_open) begin
        count  <= 4'd1;
        opened <= ~closed;
      end else if (count <= FRAME_BITS) begin
        count <= count + 4'd1;
      end
    end
  end

  // take a whole frame of the gain register on SEN's rising edge
  always_ff @(posedge SEN or negedge RSTN) begin
    if (!RSTN) begin
      gain   <= 2'd0;
      closed <= 1'b0;
    end else if (frame_open) begin
      closed <= opened;
      if (count == FRAME_BITS && shift[7:4] == GAIN_ADDRESS) gain <= shift[1:0];
    end
  end

  // decode to the thermometer of dumped units
  assign u[7:4] = {4{gain != 2'd0}};
  assign u[3:2] = {2{gain[1]}};
  assign u[1]   = gain == 2'd3;

endmodule
