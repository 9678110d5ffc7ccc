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
  real gm     = 161.6e-6;  // first stage transconductance at balance, S
  real itail  = 24.0e-6;   // tail current, the limit of the signal current, A
  real iu     = 38.5e-9;   // trim unit current, A
  real offset = 0.0;       // input offset, the trip point at the middle of the code, V
  real vfl    = 0.4525;    // common-mode floor of the replica loop, V

  // parameters of the operating point, on a grid of input common mode
  // (rows) and trim code (columns), piecewise linear between its points
  // and held beyond them
  localparam int GO = 0;          // first stage output conductance at d2, S
  localparam int CD2_LOW = 1;     // charge capacitance of d2 below balance, F
  localparam int CD2_HIGH = 2;    // charge capacitance of d2 above balance, F
  localparam int VLOW = 3;        // d2 from balance at -20 mV, V
  localparam int VHIGH = 4;       // d2 from balance at +20 mV, V
  localparam int GM_LAG = 5;      // time constant of the signal current, ns
  localparam int DELAY_RISE = 6;  // stage 2 and restorer, d2 rising through balance to OUT rising, ns
  localparam int DELAY_FALL = 7;  // stage 2 and restorer, d2 falling through balance to OUT falling, ns
  localparam int POINT_PARAMETERS = 8;

  real common_modes [0:2] = '{0.65, 0.8, 0.9};
  int codes [0:2] = '{0, 64, 127};

  // one line for each parameter above, in their order
  real grid [0:POINT_PARAMETERS-1][0:2][0:2] = '{
    '{'{7.194e-6, 7.286e-6, 7.180e-6}, '{8.025e-6, 8.133e-6, 8.013e-6}, '{8.718e-6, 8.821e-6, 8.673e-6}},
    '{'{136.8e-15, 167.8e-15, 206.2e-15}, '{137.8e-15, 164.3e-15, 198.8e-15}, '{140.2e-15, 161.9e-15, 192.1e-15}},
    '{'{88.3e-15, 94.8e-15, 103.3e-15}, '{87.9e-15, 94.0e-15, 102.2e-15}, '{88.1e-15, 94.0e-15, 102.0e-15}},
    '{'{-0.3728, -0.3802, -0.3847}, '{-0.2652, -0.2730, -0.2789}, '{-0.1890, -0.1966, -0.2030}},
    '{'{0.3089, 0.3096, 0.3076}, '{0.3017, 0.3027, 0.3006}, '{0.2955, 0.2967, 0.2942}},
    '{'{3.547, 3.557, 3.521}, '{3.057, 3.065, 3.032}, '{2.951, 2.958, 2.927}},
    '{'{4.353, 4.359, 4.393}, '{4.327, 4.338, 4.380}, '{4.355, 4.360, 4.384}},
    '{'{3.970, 4.138, 4.410}, '{3.965, 4.108, 4.361}, '{3.971, 4.103, 4.362}}};

  // at the present operating point
  real go, cd2_low, cd2_high, vlow, vhigh, gm_lag, delay_rise, delay_fall;
  real here [0:POINT_PARAMETERS-1];

  real d2 = 0.0;
  real isig = 0.0;
  real vd, target, icharge, vinf, cd2, common_mode, across, along;
  real last_common_mode = -1.0;
  int code, row, column;
  int last_code = -2;
  logic above = 1'b0;
  logic known;
  logic bias_ok;
  logic floored = 1'b0;
  realtime crossed = 0.0;
  realtime enabled_at = 0.0;

  function automatic int point_parameter(input string name);
    // case on a string is unreliable in Icarus, so the names are compared one by one
    if (name == "go") return GO;
    if (name == "cd2_low") return CD2_LOW;
    if (name == "cd2_high") return CD2_HIGH;
    if (name == "vlow") return VLOW;
    if (name == "vhigh") return VHIGH;
    if (name == "gm_lag") return GM_LAG;
    if (name == "delay_rise") return DELAY_RISE;
    if (name == "delay_fall") return DELAY_FALL;
    return -1;
  endfunction

  // parameter file: "name value" for one value everywhere, or
  // "name common_mode code value" for one point of the grid
  initial begin
    string path, name, line;
    real value, at_common_mode, at_code;
    int file, count, index, i, j, found_i, found_j;
    if ($value$plusargs("flutail_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "flutail_model: cannot read %s", path);
      while ($fgets(line, file)) begin
        count = $sscanf(line, "%s %f %f %f", name, at_common_mode, at_code, value);
        if (count <= 0) continue;
        if (count == 2) value = at_common_mode;
        else if (count != 4) $fatal(1, "flutail_model: unreadable line in %s: %s", path, line);
        index = point_parameter(name);
        if (count == 4 && index < 0) $fatal(1, "flutail_model: %s has no grid, in %s", name, path);
        if (index >= 0) begin
          found_i = -1;
          found_j = -1;
          for (i = 0; i < 3; i++) begin
            if (count == 2 || (at_common_mode > common_modes[i] - 1e-6 && at_common_mode < common_modes[i] + 1e-6)) found_i = i;
            if (count == 2 || at_code == codes[i]) found_j = i;
          end
          if (found_i < 0 || found_j < 0)
            $fatal(1, "flutail_model: %s at %g V, code %g is not a point of the grid, in %s", name, at_common_mode, at_code, path);
          for (i = 0; i < 3; i++)
            for (j = 0; j < 3; j++)
              if (count == 2 || (i == found_i && j == found_j)) grid[index][i][j] = value;
        end
        else if (name == "gm") gm = value;
        else if (name == "itail") itail = value;
        else if (name == "iu") iu = value;
        else if (name == "offset") offset = value;
        else if (name == "vfl") vfl = value;
        else $fatal(1, "flutail_model: unknown parameter %s in %s", name, path);
      end
      $fclose(file);
    end
    if ($value$plusargs("flutail_offset=%f", value)) offset = value;
    if (gm <= 0 || itail <= 0 || iu <= 0 || vfl <= 0 || vfl >= 0.8)
      $fatal(1, "flutail_model: parameters out of range");
    for (i = 0; i < 3; i++)
      for (j = 0; j < 3; j++)
        if (grid[GO][i][j] <= 0 || grid[CD2_LOW][i][j] <= 0 || grid[CD2_HIGH][i][j] <= 0
            || grid[VLOW][i][j] >= 0 || grid[VHIGH][i][j] <= 0 || grid[GM_LAG][i][j] < 0
            || grid[DELAY_RISE][i][j] < 0 || grid[DELAY_FALL][i][j] < 0)
          $fatal(1, "flutail_model: parameters out of range at %g V, code %0d", common_modes[i], codes[j]);
  end

  // pin rules: bias current and calibration common mode may turn on with
  // EN, and must be valid from the end of the start-up time of 1 us
  assign bias_ok = ibias > 0.5e-6 && ibias < 1.5e-6 && vcm > 0.75 && vcm < 0.85;
  assign known = !$isunknown({en, cal, eq, trim, rdy});

  always @(posedge en) enabled_at = $realtime;

  always #(step_ns) begin
    // operating point: the input common mode, VCM while calibrating, and the
    // code; the parameters are looked up again only when it moves
    common_mode = cal ? vcm : 0.5 * (inp + inn);
    code = known ? int'(trim) : -1;
    if (common_mode != last_common_mode || code != last_code) begin
      last_common_mode = common_mode;
      last_code = code;
      row = common_mode < common_modes[1] ? 0 : 1;
      across = (common_mode - common_modes[row]) / (common_modes[row + 1] - common_modes[row]);
      across = across < 0.0 ? 0.0 : across > 1.0 ? 1.0 : across;
      column = code >= codes[1] ? 1 : 0;
      along = code < 0 ? 0.5 : (real'(code) - codes[column]) / (codes[column + 1] - codes[column]);
      for (int p = 0; p < POINT_PARAMETERS; p++)
        here[p] = (1.0 - across) * ((1.0 - along) * grid[p][row][column] + along * grid[p][row][column + 1])
                + across * ((1.0 - along) * grid[p][row + 1][column] + along * grid[p][row + 1][column + 1]);
      go = here[GO];
      cd2_low = here[CD2_LOW];
      cd2_high = here[CD2_HIGH];
      vlow = here[VLOW];
      vhigh = here[VHIGH];
      gm_lag = here[GM_LAG];
      delay_rise = here[DELAY_RISE];
      delay_fall = here[DELAY_FALL];
    end

    // first stage: the signal current follows the pair with a lag, and
    // C dv/dt = isig - trim - go v is solved exactly over each step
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
