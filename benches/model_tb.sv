`timescale 1ns / 1ps

module model_tb;

  real trip, step, inp, inn;
  real supply = 1.2;
  string path;
  int file;
  logic cmp, out;

  flutail_model dut (
    .inp(inp), .inn(inn), .vcm(0.8), .ibias(1e-6),
    .en(1'b1), .cal(1'b0), .eq(1'b0), .trim(7'd64), .rdy(1'b1),
    .cmp(cmp), .out(out)
  );

  // input from 20 mV below the trip point to 20 mV above and back, with
  // 1 ns edges; d2 starts at balance, so the first edge waits 400 ns
  task automatic apply(input real value);
    step = value;
    inp = 0.8 + 0.5 * (trip + step);
    inn = 0.8 - 0.5 * (trip + step);
  endtask

  initial begin
    if (!$value$plusargs("trip=%f", trip)) $fatal(1, "model_tb: give the trip point as +trip=VOLTS");
    if (!$value$plusargs("table=%s", path)) $fatal(1, "model_tb: give the output table as +table=FILE");
    if ($value$plusargs("supply=%f", supply) && supply <= 0) $fatal(1, "model_tb: supply %f", supply);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fdisplay(file, "time vdiff out");
    apply(-0.02);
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
    #100.05;
    forever begin
      if ($isunknown(out)) $fatal(1, "model_tb: OUT unknown at %0.2f ns", $realtime);
      $fdisplay(file, "%.5e %.6e %.4f", $realtime * 1e-9, inp - inn - trip, out ? supply : 0.0);
      #0.1;
    end
  end

endmodule
