module flutail_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       cal,
  output logic       eq,
  output logic [6:0] trim,
  output logic       rdy
);

  // Time runs in slots of five cycles, counted down: 9 to 7 are the start-up wait,
  // 6 to 0 hold the trial of that trim bit, 15 is the equalise cycle, 14 is ready.
  logic [2:0] phase;
  logic [3:0] slot;
  logic       slot_end;
  logic       cmp_capture;
  logic       cmp_sync;

  assign slot_end = phase == 3'd4;

  // cmp synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_capture <= 1'b0;
      cmp_sync    <= 1'b0;
    end else begin
      cmp_capture <= cmp;
      cmp_sync    <= cmp_capture;
    end
  end

  // slot timer
  // The first slot is cut to two cycles so that the first trial starts 12 cycles after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 3'd3;
      slot  <= 4'd9;
    end else if (!rdy) begin
      phase <= slot_end ? 3'd0 : phase + 3'd1;
      if (slot_end) slot <= slot - 4'd1;
    end
  end

  // start-up and ready
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal   <= 1'b1;
      eq    <= 1'b0;
      rdy   <= 1'b0;
    end else begin
      eq <= slot_end && !slot[3];
      if (slot_end && slot == 4'd0) cal <= 1'b0;
      if (slot_end && slot == 4'd15) rdy <= 1'b1;
    end
  end

  // successive approximation
  // A higher code pulls cmp towards 0, so a 1 at the end of a trial keeps the bit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= 7'b1000000;
    end else if (slot_end && !slot[3]) begin
      for (int i = 0; i < 7; i++) begin
        if (slot == 4'(i)) trim[i] <= cmp_sync;
        if (slot == 4'(i + 1)) trim[i] <= 1'b1;
      end
    end
  end

endmodule
