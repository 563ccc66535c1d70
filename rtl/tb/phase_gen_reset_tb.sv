`timescale 1ns / 1ps

module phase_gen_reset_tb;

  localparam realtime Period = 62.5;
  localparam int FrameLength = 32;

  // settling time of a gate-level netlist after reset is asserted
  localparam realtime Settle = 5.0;

  logic clk;
  logic rst_n;
  logic en;
  logic phi1, phi1d, phi2, phi2d, hold, pd, park;

  bit armed = 1'b0;
  int unknowns = 0;

  phase_gen dut (.clk, .rst_n, .en, .phi1, .phi1d, .phi2, .phi2d, .hold, .pd, .park);

  task automatic check(string when);
    if ($isunknown(phi1)) report(when, "phi1", phi1);
    if ($isunknown(phi1d)) report(when, "phi1d", phi1d);
    if ($isunknown(phi2)) report(when, "phi2", phi2);
    if ($isunknown(phi2d)) report(when, "phi2d", phi2d);
    if ($isunknown(hold)) report(when, "hold", hold);
    if ($isunknown(pd)) report(when, "pd", pd);
    if ($isunknown(park)) report(when, "park", park);
  endtask

  task automatic report(string when, string name, logic level);
    unknowns++;
    $display("unknown at %0.3f ns, %s: %s is %b", $realtime, when, name, level);
  endtask

  always @(negedge clk) if (armed) check("clock low");
  always @(phi1 or phi1d or phi2 or phi2d or hold or pd or park) if (armed) check("output change");

  task automatic release_reset();
    @(negedge clk);
    #11 rst_n = 1'b1;
  endtask

  // Clock and reset stay unknown from power-up until reset is asserted. The flops
  // behind pd, park and hold have no reset, so they are still unknown until the
  // clock has run in reset.
  initial begin
    #100 rst_n = 1'b0;
    en = 1'b0;
    #Settle armed = 1'b1;
    check("power-up reset");

    #50 clk = 1'b0;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none

    // en rises in reset, before the release
    repeat (2) @(posedge clk);
    #20 en = 1'b1;
    repeat (4) @(posedge clk);
    release_reset();
    repeat (3 * FrameLength + 16) @(posedge clk);

    // asserted just after the edge that raises phi2, while a netlist's outputs still switch
    #0.5 rst_n = 1'b0;
    #Settle check("mid-frame reset");
    repeat (2) @(posedge clk);
    release_reset();
    repeat (2 * FrameLength + 20) @(posedge clk);

    // en falls before reset, and reset is released with en low
    #9 en = 1'b0;
    #(1.5 * Period) rst_n = 1'b0;
    repeat (4) @(posedge clk);
    release_reset();
    repeat (2 * FrameLength) @(posedge clk);

    // en rises after the release and wakes the macro
    #14 en = 1'b1;
    repeat (5 * FrameLength) @(posedge clk);

    // en falls and rises in reset, and is low at the release
    #0.5 rst_n = 1'b0;
    #(1.2 * Period) en = 1'b0;
    #(2.3 * Period) en = 1'b1;
    #(1.1 * Period) en = 1'b0;
    repeat (4) @(posedge clk);
    release_reset();
    repeat (2 * FrameLength) @(posedge clk);

    // reset in the middle of a wake, released with en high
    #21 en = 1'b1;
    repeat (40) @(posedge clk);
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    release_reset();
    repeat (2 * FrameLength) @(posedge clk);

    // en rises less than a clock before the release, short of the three clocks that
    // reset needs, so pd and park step at the release
    #10 en = 1'b0;
    repeat (3 * FrameLength) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #20 en = 1'b1;
    release_reset();
    repeat (5 * FrameLength) @(posedge clk);
    @(negedge clk);

    $display("logic.reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
