`timescale 1ns / 1ps

module phase_gen_tb;

  localparam realtime Period = 62.5;
  localparam int FrameLength = 32;
  localparam int Frames = 4;

  // cell delays of a gate-level netlist differ from output to output, so a gap
  // may fall short of a whole period by a few of them
  localparam realtime Slack = 2.0;

  localparam logic [0:3] ResetLevels = 4'b1100;

  // phase table, in clock periods from the start of the frame
  const int rises [4] = '{0, 0, 16, 16};
  const int falls [4] = '{14, 15, 30, 31};
  const string names [4] = '{"phi1", "phi1d", "phi2", "phi2d"};

  logic clk = 1'b0;
  logic rst_n;
  logic phi1, phi1d, phi2, phi2d;
  logic [0:3] phases;

  int failures = 0;
  int edges = 0;
  realtime fell [4] = '{0.0, 0.0, 0.0, 0.0};
  logic [0:3] last = 4'bxxxx;

  phase_gen dut (.clk, .rst_n, .phi1, .phi1d, .phi2, .phi2d);

  assign phases = {phi1, phi1d, phi2, phi2d};

  always #(Period / 2) clk = ~clk;

  // reference model
  always @(posedge clk) if (rst_n === 1'b1) edges++;
  always @(negedge rst_n) edges = 0;

  function automatic logic [0:3] expected();
    logic [0:3] levels;
    int count;
    if (rst_n !== 1'b1) return ResetLevels;
    count = edges % FrameLength;
    for (int i = 0; i < 4; i++) levels[i] = count >= rises[i] && count < falls[i];
    return levels;
  endfunction

  task automatic compare(string when);
    logic [0:3] levels = expected();
    for (int i = 0; i < 4; i++)
      if (phases[i] !== levels[i]) begin
        failures++;
        $display("mismatch at %0.3f ns, %s: %s is %b, expected %b", $realtime, when, names[i],
                 phases[i], levels[i]);
      end
  endtask

  always @(negedge clk)
    if (rst_n === 1'b1) compare($sformatf("frame %0d count %0d", edges / FrameLength, edges % FrameLength));
    else compare("in reset");

  // non-overlap at every edge
  always @(phases) begin
    for (int i = 0; i < 4; i++) begin
      if (phases[i] === last[i]) continue;
      if (phases[i] === 1'b0) fell[i] = $realtime;

      // reset forces its levels at once, so its own edges are not judged
      if (rst_n === 1'b1)
        for (int j = 0; j < 4; j++) begin
          if ((i < 2) == (j < 2)) continue;
          if (phases[j] !== 1'b0) begin
            failures++;
            $display("overlap at %0.3f ns: %s goes to %b while %s is %b", $realtime, names[i],
                     phases[i], names[j], phases[j]);
          end else if (phases[i] === 1'b1 && $realtime - fell[j] < Period - Slack) begin
            failures++;
            $display("overlap at %0.3f ns: %s rises %0.3f ns after %s fell", $realtime, names[i],
                     $realtime - fell[j], names[j]);
          end
        end
    end
    last = phases;
  end

  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge clk);

    // release between edges
    @(negedge clk);
    #11 rst_n = 1'b1;
    repeat (Frames * FrameLength + 20) @(posedge clk);

    // reset in the middle of the frame, with phi2 and phi2d high
    #17 rst_n = 1'b0;
    #5 compare("5 ns after reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    #11 rst_n = 1'b1;
    repeat (Frames * FrameLength) @(posedge clk);
    @(negedge clk);

    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
