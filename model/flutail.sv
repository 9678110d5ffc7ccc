`timescale 1ns / 1ps

module flutail (
  input  real        INP,
  input  real        INN,
  input  real        VCM,
  input  real        IBIAS,
  input  logic       EN,
  input  logic       CLK,
  output logic       OUT,
  output logic       RDY,
  output logic [6:0] TRIM
);

  logic clock_enable, gclk;
  logic reset_first, rst_n;
  logic cmp, cmp_core;
  logic cal_core, eq_core, rdy_core;
  logic [6:0] trim_core;
  logic cal, eq;

  // clock gate: the latch opens while CLK is low
  always_latch if (!CLK) clock_enable = EN;
  assign gclk = CLK & EN & clock_enable;

  // reset synchroniser
  always_ff @(posedge gclk or negedge EN) begin
    if (!EN) begin
      reset_first <= 1'b0;
      rst_n       <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      rst_n       <= reset_first;
    end
  end

  flutail_ctrl ctrl (
    .clk(gclk), .rst_n(rst_n), .cmp(cmp_core),
    .cal(cal_core), .eq(eq_core), .trim(trim_core), .rdy(rdy_core)
  );

  // isolation
  assign cmp_core = cmp & EN;
  assign cal  = cal_core & EN;
  assign eq   = eq_core & EN;
  assign TRIM = trim_core & {7{EN}};
  assign RDY  = rdy_core & EN;

  flutail_model analog (
    .inp(INP), .inn(INN), .vcm(VCM), .ibias(IBIAS),
    .en(EN), .cal(cal), .eq(eq), .trim(TRIM), .rdy(RDY),
    .cmp(cmp), .out(OUT)
  );

endmodule
