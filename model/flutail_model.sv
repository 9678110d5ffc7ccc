`timescale 1ns / 1ps

module flutail_model #(
  parameter real step_ns = 0.1
) (
  input  real        inp,
  input  real        inn,
  input  real        vcm,
  input  real        ibias,
  input  logic       en,
  input  logic       cal,
  input  logic       eq,
  input  logic [6:0] trim,
  input  logic       rdy,
  output logic       cmp,
  output logic       out
);

  // one corner's parameters; +flutail_params=FILE replaces them
  real gm         = 161.6e-6;  // first stage transconductance, S
  real go         = 8.13e-6;   // first stage output conductance at d2, S
  real itail      = 24.0e-6;   // tail current, the limit of the signal current, A
  real cd2_low    = 172e-15;   // capacitance of d2 below balance, F
  real cd2_high   = 85.3e-15;  // capacitance of d2 above balance, F
  real vlow       = -0.273;    // d2 from balance at -20 mV, V
  real vhigh      = 0.303;     // d2 from balance at +20 mV, V
  real iu         = 38.5e-9;   // trim unit current, A
  real offset     = 0.0;       // input offset, the trip point at the middle of the code, V
  real gm_lag     = 3.06;      // time constant of the signal current, ns
  real delay_rise = 4.39;      // stage 2 and restorer, d2 rising through balance to OUT rising, ns
  real delay_fall = 4.19;      // stage 2 and restorer, d2 falling through balance to OUT falling, ns
  real vfl        = 0.4525;    // common-mode floor of the replica loop, V

  real d2 = 0.0;
  real isig = 0.0;
  real vd, target, icharge, vinf, cd2;
  logic above = 1'b0;
  logic known;
  logic bias_ok;
  logic floored = 1'b0;
  realtime crossed = 0.0;
  realtime enabled_at = 0.0;

  // parameter file
  initial begin
    string path, name;
    real value;
    int file, count;
    if ($value$plusargs("flutail_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "flutail_model: cannot read %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count <= 0 && $feof(file)) break;
        if (count != 2) $fatal(1, "flutail_model: unreadable line in %s", path);
        // case on a string is unreliable in Icarus, so the names are compared one by one
        if (name == "gm") gm = value;
        else if (name == "go") go = value;
        else if (name == "itail") itail = value;
        else if (name == "cd2_low") cd2_low = value;
        else if (name == "cd2_high") cd2_high = value;
        else if (name == "vlow") vlow = value;
        else if (name == "vhigh") vhigh = value;
        else if (name == "iu") iu = value;
        else if (name == "offset") offset = value;
        else if (name == "gm_lag") gm_lag = value;
        else if (name == "delay_rise") delay_rise = value;
        else if (name == "delay_fall") delay_fall = value;
        else if (name == "vfl") vfl = value;
        else $fatal(1, "flutail_model: unknown parameter %s in %s", name, path);
      end
      $fclose(file);
    end
    if ($value$plusargs("flutail_offset=%f", value)) offset = value;
    if (gm <= 0 || go <= 0 || itail <= 0 || cd2_low <= 0 || cd2_high <= 0 || iu <= 0
        || vlow >= 0 || vhigh <= 0 || gm_lag < 0 || delay_rise < 0 || delay_fall < 0
        || vfl <= 0 || vfl >= 0.8)
      $fatal(1, "flutail_model: parameters out of range");
  end

  // pin rules: bias current and calibration common mode may turn on with
  // EN, and must be valid from the end of the start-up time of 1 us
  assign bias_ok = ibias > 0.5e-6 && ibias < 1.5e-6 && vcm > 0.75 && vcm < 0.85;
  assign known = !$isunknown({en, cal, eq, trim, rdy});

  always @(posedge en) enabled_at = $realtime;

  // first stage: the signal current follows the pair with a lag, and
  // C dv/dt = isig - trim - go v is solved exactly over each step
  always #(step_ns) begin
    if (en !== 1'b1) begin
      d2 = 0.0;
      isig = 0.0;
      floored = 1'b0;
    end else begin
      // both gates below the floor: the floor input takes the tail current
      // from the pair, and the trim current alone moves d2
      if (cal) floored = vcm < vfl;
      else floored = inp < vfl && inn < vfl;

      vd = (cal ? 0.0 : inp - inn) - offset;
      target = floored ? 0.0 : itail * $tanh(gm * vd / itail);
      isig = gm_lag > 0 ? target + (isig - target) * $exp(-step_ns / gm_lag) : target;
      if (eq === 1'b1) begin
        d2 = 0.0;
      end else begin
        icharge = isig - (2.0 * trim - 127.0) * iu;
        cd2 = d2 < 0.0 ? cd2_low : cd2_high;
        vinf = icharge / go;
        d2 = vinf + (d2 - vinf) * $exp(-go * step_ns * 1e-9 / cd2);
        if (d2 < vlow) d2 = vlow;
        if (d2 > vhigh) d2 = vhigh;
      end
    end

    // stage 2 and restorer: threshold at balance, inertial delay
    if ((d2 > 0.0) != above) begin
      above = d2 > 0.0;
      crossed = $realtime;
    end
    if (!known || (en === 1'b1 && !bias_ok && $realtime - enabled_at >= 1000.0)) begin
      cmp = 1'bx;
    end else if (en !== 1'b1) begin
      cmp = 1'b0;
    end else if (floored) begin
      // the decision then rests on the trim code, which the model does not
      // hold for a real part, so it is unknown; the stage delay restarts at
      // the return
      cmp = 1'bx;
      crossed = $realtime;
    end else if (cmp !== above && $realtime - crossed >= (above ? delay_rise : delay_fall)) begin
      cmp = above;
    end
  end

  // OUT only once calibrated
  assign out = cmp & rdy & en;

endmodule
