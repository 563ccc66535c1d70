`timescale 1ns / 100ps

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    output logic phi1,
    output logic phi1d,
    output logic phi2,
    output logic phi2d
);

  localparam logic [4:0] Phi1Fall  = 5'd14;
  localparam logic [4:0] Phi1dFall = 5'd15;
  localparam logic [4:0] Phi2Rise  = 5'd16;
  localparam logic [4:0] Phi2Fall  = 5'd30;
  localparam logic [4:0] Phi2dFall = 5'd31;

  logic [4:0] count;
  logic [4:0] next;

  assign next = count + 5'd1;

  // frame counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 5'd0;
    else count <= next;
  end

  // phases are decoded from the next count so that every output is a flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi1  <= 1'b1;
      phi1d <= 1'b1;
      phi2  <= 1'b0;
      phi2d <= 1'b0;
    end else begin
      phi1  <= next < Phi1Fall;
      phi1d <= next < Phi1dFall;
      phi2  <= next >= Phi2Rise && next < Phi2Fall;
      phi2d <= next >= Phi2Rise && next < Phi2dFall;
    end
  end

endmodule
