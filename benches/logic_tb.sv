`timescale 1ns / 1ps

module logic_tb;

  localparam realtime half_period = 50.0;
  localparam int ready_edge = 54;
  localparam real common_mode = 0.8;
  localparam real small_input = 3e-3;
  localparam real large_input = 250e-3;

  real inp = common_mode;
  real inn = common_mode;
  real vcm = 0.8;
  real ibias = 1e-6;
  logic en;
  logic clk = 1'b0;
  logic out, rdy;
  logic [6:0] trim;

  flutail dut (
    .INP(inp), .INN(inn), .VCM(vcm), .IBIAS(ibias), .EN(en), .CLK(clk),
    .OUT(out), .RDY(rdy), .TRIM(trim)
  );

  string scenario, decisions;
  real units, balance, offset;
  int ideal;
  int checks = 0;

  // clock rising at 50 ns and every 100 ns after, held at its level while stopped
  bit clock_stopped = 1'b0;
  always #(half_period) if (!clock_stopped) clk = ~clk;

  // clock edges and ready since the last enable
  int edges = 0;
  int changes = 0;
  realtime enabled_at = 0.0;
  realtime edge_at = -1.0;
  realtime ready_at = -1.0;

  always @(posedge en) begin
    enabled_at = $realtime;
    edges = 0;
    edge_at = -1.0;
    ready_at = -1.0;
    changes = 0;
  end

  always @(posedge clk) if (en === 1'b1) begin
    edges++;
    if (edges == ready_edge) edge_at = $realtime;
  end

  always @(posedge rdy) if (ready_at < 0.0) ready_at = $realtime;

  always @(trim or rdy) if (en === 1'b1 && ready_at >= 0.0 && $realtime > ready_at) changes++;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // differential input about the common mode, ramped over 1 ns
  task automatic apply(input real volts);
    real start, level;
    start = inp - inn;
    for (int i = 1; i <= 10; i++) begin
      #0.1;
      level = start + (volts - start) * i / 10.0;
      inp = common_mode + level / 2.0;
      inn = common_mode - level / 2.0;
    end
  endtask

  // both inputs ramped over 10 ns to a level, each with its own differential offset
  task automatic move(input real plus, input real minus);
    real plus_start, minus_start;
    plus_start = inp;
    minus_start = inn;
    for (int i = 1; i <= 10; i++) begin
      #1;
      inp = plus_start + (plus - plus_start) * i / 10.0;
      inn = minus_start + (minus - minus_start) * i / 10.0;
    end
  endtask

  // 1 us with both inputs at VSS, OUT sampled every 10 ns, then back to a
  // small input about the common mode
  task automatic floor_excursion(input string name, input real volts);
    int samples, known;
    move(0.0, 0.0);
    samples = 0;
    known = 0;
    repeat (100) begin
      #10;
      samples++;
      if (!$isunknown(out)) known++;
    end
    check({name, "_unknown"}, samples == 100 && known == 0,
          $sformatf("OUT known in %0d of %0d samples with both inputs at VSS", known, samples));
    move(common_mode + volts / 2.0, common_mode - volts / 2.0);
    #139;
    check(name, out === (volts > 0.0),
          $sformatf("OUT %b 150 ns after a return to %0.0f mV", out, volts * 1e3));
    #50;
  endtask

  task automatic decide(input string name, input real volts);
    apply(volts);
    #149;
    check(name, out === (volts > 0.0),
          $sformatf("OUT %b 150 ns after a step to %0.0f mV", out, volts * 1e3));
    #50;
  endtask

  // calibration to RDY and the comparator after it
  task automatic calibrate(input bit free_clock);
    realtime limit;
    real delay;
    bit ok;

    limit = enabled_at + 20000.0;
    while (rdy !== 1'b1 && $realtime < limit) #1;
    if (rdy !== 1'b1) begin
      check("ready_time", 1'b0, "RDY did not rise within 20 us of EN");
      check("code", 1'b0, $sformatf("TRIM %0d without RDY, ideal %0d", trim, ideal));
      return;
    end

    // RDY on the 54th clock edge, so 5.3 us plus the wait for the first edge
    delay = ready_at - enabled_at;
    ok = edge_at >= 0.0 && ready_at - edge_at < 0.001 && edge_at - ready_at < 0.001;
    if (free_clock) ok = ok && delay > 5300.0 && delay <= 5400.0;
    check("ready_time", ok, $sformatf("RDY %0.1f ns after EN, clock edge %0d after EN at %0.1f ns",
          delay, ready_edge, edge_at - enabled_at));

    ok = !$isunknown(trim) && trim <= ideal + 1 && trim + 1 >= ideal;
    check("code", ok, $sformatf("TRIM %0d, ideal %0d for an offset of %0.3f mV", trim, ideal,
          offset * 1e3));

    // the input has been 3 mV low through the hand-over
    #50;
    check("out_ready", out === 1'b0, $sformatf("OUT %b 50 ns after RDY at -3 mV", out));
    if (decisions == "all") begin
      decide("out_small_high", small_input);
      decide("out_large_high", large_input);
      decide("out_small_low_after_large", -small_input);
      decide("out_large_low", -large_input);
      decide("out_small_high_after_large", small_input);
    end else begin
      decide("out_large_high", large_input);
      decide("out_large_low", -large_input);
    end
    if (scenario == "floor") begin
      floor_excursion("floor_return_high", small_input);
      floor_excursion("floor_return_low", -small_input);

      // one input low keeps the pair on
      move(0.0, common_mode);
      #139;
      check("one_input_low", out === 1'b0, $sformatf("OUT %b 150 ns after INP fell to VSS", out));
      move(common_mode, 0.0);
      #139;
      check("other_input_low", out === 1'b1, $sformatf("OUT %b 150 ns after INN fell to VSS", out));
      move(common_mode - small_input / 2.0, common_mode + small_input / 2.0);
      #139;
      check("one_input_return", out === 1'b0, $sformatf("OUT %b 150 ns after a return to -3 mV", out));
    end
    check("hold", changes == 0 && rdy === 1'b1,
          $sformatf("%0d changes of TRIM or RDY after RDY, RDY %b", changes, rdy));
  endtask

  // cases
  initial begin
    en = 1'b0;
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "calibrate";
    if (!$value$plusargs("decisions=%s", decisions)) decisions = "all";
    if (decisions != "all" && decisions != "large")
      $fatal(1, "logic_tb: +decisions must be all or large, not %s", decisions);
    if (scenario != "calibrate" && scenario != "enable" && scenario != "clock" && scenario != "floor")
      $fatal(1, "logic_tb: unknown scenario %s", scenario);

    // The offset is written into the model once it has read its parameters, so that each
    // case lands on the same code whatever gm, iu and itail are.
    #0.01;
    if ($value$plusargs("units=%f", units)) begin
      offset = units * dut.analog.iu / dut.analog.gm;
    end else if ($value$plusargs("balance=%f", balance)) begin
      offset = -dut.analog.itail / dut.analog.gm
               * $atanh((2.0 * balance - 127.0) * dut.analog.iu / dut.analog.itail);
    end else begin
      $fatal(1, "logic_tb: give the offset as +units=U (of iu/gm) or +balance=CODE");
    end
    dut.analog.offset = offset;
    ideal = $rtoi($floor((127.0 + dut.analog.itail / dut.analog.iu
            * $tanh(-dut.analog.gm * offset / dut.analog.itail)) / 2.0 + 0.5));
    if (ideal < 0) ideal = 0;
    if (ideal > 127) ideal = 127;
    apply(-small_input);

    // EN 30 ns ahead of a rising clock edge
    #(320.0 - $realtime);
    en = 1'b1;

    // case on a string is unreliable in Icarus, so the scenario is picked by comparison
    if (scenario == "calibrate" || scenario == "floor") begin
      calibrate(1'b1);

    // EN low late in the third trial, back while CLK is high
    end else if (scenario == "enable") begin
      #2800;
      check("aborted", rdy === 1'b0, $sformatf("RDY %b in the search", rdy));
      en = 1'b0;
      #500;
      check("disabled", out === 1'b0 && rdy === 1'b0 && trim === 7'd0,
            $sformatf("OUT %b, RDY %b, TRIM %0d with EN low", out, rdy, trim));
      #555;
      en = 1'b1;
      @(posedge clk) #1;
      check("fresh_start", trim === 7'd64 && rdy === 1'b0,
            $sformatf("TRIM %0d, RDY %b after the first clock edge", trim, rdy));
      calibrate(1'b1);

    // CLK held low in the first trial, then held high in the third
    end else if (scenario == "clock") begin
      #1690;
      clock_stopped = 1'b1;
      #1500;
      clock_stopped = 1'b0;
      #650;
      clock_stopped = 1'b1;
      #1000;
      clock_stopped = 1'b0;
      calibrate(1'b0);
    end

    $display("done: %0d checks", checks);
    $finish(0);
  end

  initial begin
    #40000;
    $fatal(1, "logic_tb: still running at 40 us");
  end

endmodule
