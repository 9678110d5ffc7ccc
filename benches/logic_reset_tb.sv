`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int listed = 10;

  real inp = 0.7985;
  real inn = 0.8015;
  real vcm = 0.0;
  real ibias = 0.0;
  logic en;
  logic clk = 1'b0;
  logic out, rdy;
  logic [6:0] trim;

  flutail dut (
    .INP(inp), .INN(inn), .VCM(vcm), .IBIAS(ibias), .EN(en), .CLK(clk),
    .OUT(out), .RDY(rdy), .TRIM(trim)
  );

  always #50 clk = ~clk;

  // unknown samples, on a 10 ns grid that misses every clock and enable edge
  bit watching = 1'b0;
  int samples = 0;
  int unknown = 0;

  initial begin
    #5;
    forever begin
      if (watching) begin
        samples++;
        if ($isunknown({out, rdy, trim, dut.cal, dut.eq})) begin
          unknown++;
          if (unknown <= listed)
            $display("unknown at %0.1f ns: OUT %b, RDY %b, TRIM %b, cal %b, eq %b",
                     $realtime, out, rdy, trim, dut.cal, dut.eq);
        end
      end
      #10;
    end
  end

  initial begin
    @(posedge en);
    @(clk);
    watching = 1'b1;
  end

  // bias current and calibration common mode on at the enable edge, as the
  // pin rules allow
  task automatic enable(input realtime at);
    #(at - $realtime);
    ibias = 1e-6;
    vcm = 0.8;
    en = 1'b1;
  endtask

  task automatic disable_at(input realtime at);
    #(at - $realtime);
    en = 1'b0;
    #50;
    ibias = 0.0;
    vcm = 0.0;
  endtask

  // a whole calibration, a second that EN ends in its search, and a third
  initial begin
    en = 1'b0;
    enable(320.0);
    #5500;
    inp = 0.8015;
    inn = 0.7985;
    disable_at(6020.0);
    enable(6520.0);
    disable_at(9020.0);
    enable(9480.0);
    #6000;
    $display("done: %0d samples, %0d unknown", samples, unknown);
    $finish(0);
  end

endmodule
