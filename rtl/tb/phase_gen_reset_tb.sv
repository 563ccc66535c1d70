`timescale 1ns / 1ps

module phase_gen_reset_tb;

  localparam realtime Period = 62.5;
  localparam int FrameLength = 32;

  // settling time of a gate-level netlist after reset is asserted
  localparam realtime Settle = 5.0;

  logic clk;
  logic rst_n;
  logic phi1, phi1d, phi2, phi2d;

  bit armed = 1'b0;
  int unknowns = 0;

  phase_gen dut (.clk, .rst_n, .phi1, .phi1d, .phi2, .phi2d);

  task automatic check(string when);
    if ($isunknown(phi1)) report(when, "phi1", phi1);
    if ($isunknown(phi1d)) report(when, "phi1d", phi1d);
    if ($isunknown(phi2)) report(when, "phi2", phi2);
    if ($isunknown(phi2d)) report(when, "phi2d", phi2d);
  endtask

  task automatic report(string when, string name, logic level);
    unknowns++;
    $display("unknown at %0.3f ns, %s: %s is %b", $realtime, when, name, level);
  endtask

  always @(negedge clk) if (armed) check("clock low");
  always @(phi1 or phi1d or phi2 or phi2d) if (armed) check("output change");

  // clock and reset stay unknown from power-up until reset is asserted
  initial begin
    #100 rst_n = 1'b0;
    #Settle armed = 1'b1;
    check("power-up reset");

    #50 clk = 1'b0;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none
    repeat (4) @(posedge clk);
    @(negedge clk);
    #11 rst_n = 1'b1;
    repeat (3 * FrameLength + 16) @(posedge clk);

    // asserted just after the edge that raises phi2, while a netlist's outputs still switch
    #0.5 rst_n = 1'b0;
    #Settle check("mid-frame reset");
    repeat (2) @(posedge clk);
    @(negedge clk);
    #11 rst_n = 1'b1;
    repeat (3 * FrameLength) @(posedge clk);
    @(negedge clk);

    $display("logic.reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
