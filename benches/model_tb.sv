`timescale 1ns / 1ps

module model_tb;

  real vcm = 0.8;
  real trip, step, inp, inn;
  real low, high, middle;
  real supply = 1.2;
  int code = 64;
  string path;
  int file;
  logic eq = 1'b1;
  logic cmp, out;
  event stepping;

  flutail_model dut (
    .inp(inp), .inn(inn), .vcm(0.8), .ibias(1e-6),
    .en(1'b1), .cal(1'b0), .eq(eq), .trim(code[6:0]), .rdy(1'b1),
    .cmp(cmp), .out(out)
  );

  task automatic apply(input real value);
    step = value;
    inp = vcm + 0.5 * (trip + step);
    inn = vcm - 0.5 * (trip + step);
  endtask

  initial begin
    if (!$value$plusargs("table=%s", path)) $fatal(1, "model_tb: give the output table as +table=FILE");
    if ($value$plusargs("supply=%f", supply) && supply <= 0) $fatal(1, "model_tb: supply %f", supply);
    if ($value$plusargs("code=%d", code) && (code < 0 || code > 127)) $fatal(1, "model_tb: code %0d", code);
    if ($value$plusargs("vcm=%f", vcm) && (vcm <= 0 || vcm >= supply)) $fatal(1, "model_tb: common mode %f", vcm);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);

    // the model's own trip point, by bisection: each trial starts from
    // balance, as in the search, and cmp is read well after its stage delay
    low = -0.2;
    high = 0.2;
    step = 0.0;
    repeat (32) begin
      middle = 0.5 * (low + high);
      trip = middle;
      apply(0.0);
      eq = 1'b1;
      #40;
      eq = 1'b0;
      #60;
      if ($isunknown(cmp)) $fatal(1, "model_tb: cmp unknown at %g V", middle);
      if (cmp) high = middle;
      else low = middle;
    end
    if (high > 0.19 || low < -0.19) $fatal(1, "model_tb: no trip point within 0.2 V");
    trip = 0.5 * (low + high);
    $display("model_tb: trip point %.6f mV at code %0d, %.3f V", trip * 1e3, code, vcm);

    // from 20 mV below the trip point to 20 mV above and back, with 1 ns
    // edges; d2 leaves balance, so the first edge waits 400 ns
    $fdisplay(file, "time vdiff out");
    apply(-0.02);
    -> stepping;
    #400.02;
    repeat (10) #0.1 apply(step + 0.004);
    apply(0.02);
    #199;
    repeat (10) #0.1 apply(step - 0.004);
    apply(-0.02);
    #99;
    $fclose(file);
    $finish;
  end

  // sampled between the model's steps, once OUT has settled from the start
  initial begin
    @(stepping);
    #100.05;
    forever begin
      if ($isunknown(out)) $fatal(1, "model_tb: OUT unknown at %0.2f ns", $realtime);
      $fdisplay(file, "%.5e %.6e %.4f", $realtime * 1e-9, inp - inn - trip, out ? supply : 0.0);
      #0.1;
    end
  end

endmodule
