`timescale 1ns / 100ps

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic phi1,
    output logic phi1d,
    output logic phi2,
    output logic phi2d,
    output logic hold,
    output logic pd,
    output logic park
);

  localparam logic [4:0] Phi1Fall  = 5'd14;
  localparam logic [4:0] Phi1dFall = 5'd15;
  localparam logic [4:0] Phi2Rise  = 5'd16;
  localparam logic [4:0] Phi2Fall  = 5'd30;
  localparam logic [4:0] Phi2dFall = 5'd31;

  // whole frames from the wake edge to the release of park and of hold
  localparam int PARK_FRAMES = 2;
  localparam int HOLD_FRAMES = 3;

  // the state bits are the pd, park and hold flops
  typedef enum logic [2:0] {
    Running  = 3'b000,
    Settling = 3'b001,
    Biasing  = 3'b011,
    Off      = 3'b111
  } state_e;

  state_e state;
  state_e state_next;
  logic pd_q, park_q, hold_q;
  logic en_meta, en_sync;
  logic [4:0] count;
  logic [4:0] next;
  logic [4:0] phase;
  logic [$clog2(HOLD_FRAMES + 1) - 1:0] frames;
  logic wrap;

  assign {pd_q, park_q, hold_q} = state;
  assign next = count + 5'd1;
  assign wrap = count == 5'd31;

  // en synchroniser
  always_ff @(posedge clk) begin
    en_meta <= en;
    en_sync <= en_meta;
  end

  // power state
  always_comb begin
    state_next = state;
    case (state)
      Running: if (wrap && !en_sync) state_next = Off;
      Off: if (en_sync) state_next = Biasing;
      default:
        if (!en_sync) state_next = Off;
        else if (wrap && frames == HOLD_FRAMES - 1) state_next = Running;
        else if (wrap && frames == PARK_FRAMES - 1) state_next = Settling;
    endcase
  end

  // The state has no asynchronous reset. In reset it loads what en_sync asks for, so
  // pd and park keep their levels when they pass from the pin to the flops at release.
  // rst_n must therefore stay low for three clock periods with the clock running.
  always_ff @(posedge clk) begin
    if (rst_n) state <= state_next;
    else if (en_sync) state <= Running;
    else state <= Off;
  end

  // frames since the wake edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) frames <= '0;
    else if (state_next == Running || state_next == Off) frames <= '0;
    else if (wrap) frames <= frames + 1'b1;
  end

  // frame counter, held at 0 while off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= 5'd0;
    else if (state == Off || state_next == Off) count <= 5'd0;
    else count <= next;
  end

  // Phases are decoded from the next count so that every output is a flop. Count 0
  // gives the reset levels, which the phases keep until the macro runs.
  assign phase = state_next == Running ? next : 5'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi1  <= 1'b1;
      phi1d <= 1'b1;
      phi2  <= 1'b0;
      phi2d <= 1'b0;
    end else begin
      phi1  <= phase < Phi1Fall;
      phi1d <= phase < Phi1dFall;
      phi2  <= phase >= Phi2Rise && phase < Phi2Fall;
      phi2d <= phase >= Phi2Rise && phase < Phi2dFall;
    end
  end

  // in reset there is no frame to protect, so pd and park follow the pin
  assign hold = !rst_n || hold_q;
  assign pd   = rst_n ? pd_q : !en;
  assign park = rst_n ? park_q : !en;

endmodule
