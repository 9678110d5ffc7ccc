`timescale 1ns / 1ps

module records_tb #(
  parameter real step_ns = 0.1
);

  logic en, clk = 1'b0;
  logic out, rdy;
  logic [6:0] trim;
  real offset;
  string source_path, sink_path;
  int source, sink, count, cases, cycles;

  flutail dut (
    .INP(0.8), .INN(0.8), .VCM(0.8), .IBIAS(1e-6),
    .EN(en), .CLK(clk), .OUT(out), .RDY(rdy), .TRIM(trim)
  );
  defparam dut.analog.step_ns = step_ns;

  always #50 clk = !clk;

  // one calibration for each offset, from EN to RDY
  initial begin
    en = 1'b0;
    if (!$value$plusargs("offsets=%s", source_path)) $fatal(1, "records_tb: give +offsets=FILE");
    if (!$value$plusargs("codes=%s", sink_path)) $fatal(1, "records_tb: give +codes=FILE");
    source = $fopen(source_path, "r");
    if (source == 0) $fatal(1, "records_tb: cannot read %s", source_path);
    sink = $fopen(sink_path, "w");
    if (sink == 0) $fatal(1, "records_tb: cannot write %s", sink_path);
    cases = 0;
    #1;
    while (!$feof(source)) begin
      count = $fscanf(source, "%f\n", offset);
      if (count <= 0 && $feof(source)) break;
      if (count != 1) $fatal(1, "records_tb: unreadable line %0d in %s", cases + 1, source_path);

      // EN 30 ns ahead of a rising clock edge, after three cycles low
      dut.analog.offset = offset;
      repeat (3) @(posedge clk);
      #70 en = 1'b1;
      for (cycles = 0; cycles < 80 && rdy !== 1'b1; cycles++) @(posedge clk);
      if (rdy !== 1'b1) $fatal(1, "records_tb: no RDY 8 us after EN for an offset of %g V", offset);
      if ($isunknown(trim)) $fatal(1, "records_tb: TRIM unknown for an offset of %g V", offset);
      $fdisplay(sink, "%.9e %0d", offset, trim);
      cases = cases + 1;
      @(negedge clk) en = 1'b0;
    end
    $fclose(sink);
    $display("records_tb: %0d calibrations", cases);
    $finish;
  end

endmodule
