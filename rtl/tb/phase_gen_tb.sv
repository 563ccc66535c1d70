`timescale 1ns / 1ps

module phase_gen_tb;

  localparam realtime Period = 62.5;
  localparam int FrameLength = 32;
  localparam int Frames = 4;
  localparam int PARK_FRAMES = 2;
  localparam int HOLD_FRAMES = 3;

  // cell delays of a gate-level netlist differ from output to output, so a gap
  // may fall short of a whole period by a few of them
  localparam realtime Slack = 2.0;

  localparam logic [0:3] ResetLevels = 4'b1100;

  // phase table, in clock periods from the start of the frame
  const int rises [4] = '{0, 0, 16, 16};
  const int falls [4] = '{14, 15, 30, 31};
  const string names [7] = '{"phi1", "phi1d", "phi2", "phi2d", "pd", "park", "hold"};

  // en stimulus, in clock periods, each list used in turn
  const real off_times [6] = '{33.2, 40.7, 47.9, 64.5, 97.1, 161.3};
  const real glitch_times [4] = '{0.4, 1.3, 2.6, 3.7};
  const real wake_times [6] = '{1.5, 12.2, 66.4, 95.3, 96.6, 97.8};
  const real abort_times [3] = '{0.6, 5.3, 40.2};
  const real pulse_times [2] = '{0.7, 1.6};

  typedef enum {Running, Off, Waking} mode_e;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic phi1, phi1d, phi2, phi2d, hold, pd, park;
  logic [0:3] phases;
  logic [0:6] outputs;

  int failures = 0;

  phase_gen dut (.clk, .rst_n, .en, .phi1, .phi1d, .phi2, .phi2d, .hold, .pd, .park);

  assign phases = {phi1, phi1d, phi2, phi2d};
  assign outputs = {phases, pd, park, hold};

  always #(Period / 2) clk = ~clk;

  // Reference model, stepped at every rising edge. It numbers the edges and keeps the
  // edges at which the running frames and the wake began, and en as sampled at the
  // last two edges, which is what the synchroniser hands on.
  mode_e mode = Off;
  mode_e last_mode = Off;
  logic [0:1] sampled = 2'bxx;
  int edge_number = 0;
  int frame_start = 0;
  int wake_edge = 0;

  always @(posedge clk) begin
    logic synced;
    synced = sampled[1];
    sampled = {en, sampled[0]};
    edge_number++;
    last_mode = mode;

    if (rst_n !== 1'b1) begin
      mode = synced === 1'b1 ? Running : Off;
      frame_start = edge_number;
    end else
      case (mode)
        Running:
          if (position() == 0 && !synced) mode = Off;
        Off:
          if (synced) begin
            mode = Waking;
            wake_edge = edge_number;
          end
        Waking:
          if (!synced) mode = Off;
          else if (edge_number - wake_edge == HOLD_FRAMES * FrameLength) begin
            mode = Running;
            frame_start = edge_number;
          end
      endcase
  end

  function automatic int position();
    return (edge_number - frame_start) % FrameLength;
  endfunction

  function automatic logic [0:6] expected();
    logic [0:3] levels;
    if (rst_n !== 1'b1) return {ResetLevels, !en, !en, 1'b1};
    case (mode)
      Off: return {ResetLevels, 3'b111};
      Waking: return {ResetLevels, 1'b0, edge_number - wake_edge < PARK_FRAMES * FrameLength, 1'b1};
      default: begin
        for (int i = 0; i < 4; i++) levels[i] = position() >= rises[i] && position() < falls[i];
        return {levels, 3'b000};
      end
    endcase
  endfunction

  task automatic compare(string when);
    logic [0:6] levels = expected();
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== levels[i]) begin
        failures++;
        $display("mismatch at %0.3f ns, %s: %s is %b, expected %b", $realtime, when, names[i],
                 outputs[i], levels[i]);
      end
  endtask

  always @(negedge clk)
    if (rst_n !== 1'b1) compare("in reset");
    else if (mode == Off) compare("off");
    else if (mode == Waking) compare($sformatf("wake, edge %0d", edge_number - wake_edge));
    else compare($sformatf("frame %0d count %0d", (edge_number - frame_start) / FrameLength, position()));

  // Every level of a phase that does not hold count 0 lasts exactly its table length, the
  // other at least that long. A level that reset cut or began is not judged.
  realtime since [4] = '{0.0, 0.0, 0.0, 0.0};
  bit judged [4] = '{0, 0, 0, 0};
  int pulses = 0;

  always @(negedge rst_n) judged = '{0, 0, 0, 0};

  task automatic judge(int i, logic level);
    int periods = level ? falls[i] - rises[i] : FrameLength - falls[i] + rises[i];
    bit stretched = level == ResetLevels[i];
    realtime length = $realtime - since[i];
    if (length < periods * Period - Slack || !stretched && length > periods * Period + Slack) begin
      failures++;
      $display("length at %0.3f ns: %s was %b for %0.3f ns, expected %0s%0d periods", $realtime, names[i],
               level, length, stretched ? "at least " : "", periods);
    end
    if (!stretched) pulses++;
  endtask

  // non-overlap at every edge, and no edge while the macro is off or waking
  realtime fell [4] = '{0.0, 0.0, 0.0, 0.0};
  logic [0:3] last = 4'bxxxx;

  always @(phases) begin
    for (int i = 0; i < 4; i++) begin
      if (phases[i] === last[i]) continue;
      if (phases[i] === 1'b0) fell[i] = $realtime;

      // reset forces its levels at once, so its own edges are not judged
      if (rst_n !== 1'b1) begin
        judged[i] = 0;
        continue;
      end
      if (judged[i]) judge(i, last[i]);
      since[i] = $realtime;
      judged[i] = 1;

      if (last_mode != Running && mode != Running) begin
        failures++;
        $display("edge at %0.3f ns: %s goes to %b while the macro is %s", $realtime, names[i], phases[i],
                 mode.name());
      end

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

  // Wake timing on the outputs, counted in periods from the edge at which pd fell. The
  // outputs are read while the clock is low, because in a netlist the multiplexer on
  // rst_n in front of pd and park can pulse for zero time at the release.
  int since_wake = -1;
  int wakes = 0;
  int aborts = 0;
  int completed = 0;
  int power_downs = 0;
  logic [0:6] was = 7'bx;
  bit released = 0;

  task automatic time_wake(string name, int periods);
    if (since_wake != periods) begin
      failures++;
      $display("wake at %0.3f ns: %s fell %0d periods after pd, expected %0d", $realtime, name, since_wake,
               periods);
    end
  endtask

  always @(negedge clk) begin
    if (since_wake >= 0) since_wake++;

    if (!released || rst_n !== 1'b1) since_wake = -1;
    else begin
      if (was[4] === 1'b1 && pd === 1'b0) begin
        since_wake = 0;
        wakes++;
      end else if (was[4] === 1'b0 && pd === 1'b1) begin
        if (since_wake >= 0) aborts++;
        else power_downs++;
        since_wake = -1;
      end

      if (since_wake >= 0 && was[5] === 1'b1 && park === 1'b0) time_wake("park", PARK_FRAMES * FrameLength);
      if (since_wake >= 0 && was[6] === 1'b1 && hold === 1'b0) time_wake("hold", HOLD_FRAMES * FrameLength);

      // the first frame after the wake begins as hold falls, so phi1 falls at its count 14
      if (since_wake >= 0 && was[0] === 1'b1 && phi1 === 1'b0) begin
        time_wake("phi1", HOLD_FRAMES * FrameLength + falls[0]);
        completed++;
        since_wake = -1;
      end
    end

    was = outputs;
    released = rst_n === 1'b1;
  end

  // stimulus
  task automatic wait_running(int count);
    for (int i = 0; i < 8 * FrameLength; i++) begin
      @(negedge clk);
      if (rst_n === 1'b1 && mode == Running && position() == count) return;
    end
    failures++;
    $display("no running count %0d within 8 frames at %0.3f ns", count, $realtime);
  endtask

  task automatic wait_mode(mode_e target);
    for (int i = 0; i < 8 * FrameLength; i++) begin
      @(negedge clk);
      if (mode == target) return;
    end
    failures++;
    $display("not %s within 8 frames at %0.3f ns", target.name(), $realtime);
  endtask

  // en is kept off the rising clock edge, where the model and the design would race
  task automatic drive_en(logic level);
    realtime phase = $realtime - Period / 2;
    phase = phase - Period * $floor(phase / Period);
    if (phase < 1.0 || phase > Period - 1.0) #2;
    en = level;
  endtask

  // en falls inside the given count, at an offset that moves along the period
  task automatic drop_en(int count);
    wait_running((count + FrameLength - 1) % FrameLength);
    #(Period / 2 + 1.0 + (count * 23) % 60) drive_en(1'b0);
  endtask

  task automatic release_reset();
    repeat (4) @(posedge clk);
    @(negedge clk);
    #11 rst_n = 1'b1;
  endtask

  initial begin
    int previous;

    rst_n = 1'b0;
    en = 1'b1;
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
    repeat (2 * FrameLength) @(posedge clk);

    // en falls inside every count of the frame and stays low past the next frame boundary
    for (int count = 0; count < FrameLength; count++) begin
      previous = power_downs;
      drop_en(count);
      #(off_times[count % 6] * Period);

      case (count % 3)
        // a wake cut short by en falling again
        1: begin
          drive_en(1'b1);
          #(wake_times[count / 3 % 6] * Period) drive_en(1'b0);
          #(abort_times[count / 3 % 3] * Period);
        end
        // en high for less than the synchroniser, or for one sample of it
        2: begin
          drive_en(1'b1);
          #(pulse_times[count / 3 % 2] * Period) drive_en(1'b0);
          #(3.4 * Period);
        end
        default: ;
      endcase

      drive_en(1'b1);
      wait_running(FrameLength - 1);
      if (power_downs == previous) begin
        failures++;
        $display("en falling at count %0d gave no power-down", count);
      end
    end

    // en low at every count for less than a frame, which powers down only across a boundary
    for (int count = 0; count < FrameLength; count++) begin
      drop_en(count);
      #(glitch_times[count % 4] * Period) drive_en(1'b1);
      wait_running(FrameLength - 1);
    end

    // en changes in reset while the macro is off, and the release runs at once
    drive_en(1'b0);
    wait_mode(Off);
    #(3.3 * Period) rst_n = 1'b0;
    #(2.2 * Period) drive_en(1'b1);
    #(1.4 * Period) drive_en(1'b0);
    #(0.7 * Period) drive_en(1'b1);
    release_reset();
    wait_running(20);

    // en falls before reset, which comes before the frame ends and is released with en low
    wait_running(24);
    #7 drive_en(1'b0);
    #(2.8 * Period) rst_n = 1'b0;
    release_reset();
    repeat (2 * FrameLength) @(posedge clk);
    #13 drive_en(1'b1);
    wait_running(FrameLength - 1);

    // reset in the middle of a wake, released with en high
    #5 drive_en(1'b0);
    wait_mode(Off);
    #(5.3 * Period) drive_en(1'b1);
    wait_mode(Waking);
    repeat (40) @(posedge clk);
    #9 rst_n = 1'b0;
    release_reset();
    repeat (Frames * FrameLength) @(posedge clk);
    @(negedge clk);

    // the stimulus must have reached every case
    $display("power-downs %0d, wakes %0d, aborted %0d, completed %0d, judged pulses %0d", power_downs,
             wakes, aborts, completed, pulses);
    if (power_downs == 0 || aborts == 0 || completed == 0) begin
      failures++;
      $display("stimulus missed a case");
    end

    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
