// Real-number model of the latchmatch array, search path and gated rail around lm_ctrl.
`timescale 1ns/1ps

module lm_core (
  input  logic        hdr_on,
  input  logic        park,
  input  logic        go_set,
  input  logic [15:0] key,
  input  logic        wen,
  input  logic [15:0] wl_en_n,
  input  logic [15:0] wdata,
  input  logic [15:0] wcare,
  output logic        wake_ok,
  output logic [16:0] done,
  output logic [15:0] flag
);

  // SUPPLY AND REFERENCE
  real vdd       = 1.20;
  real vref_frac = 0.78;

  // SEARCH PATH
  // The defaults are the model bench's block runs at typ with the drawn core, which passes
  // its own figures as plusargs at every corner.
  real t_go_ns       = 0.241;  // search pin to go at the drivers
  real t_sl_ns       = 0.142;  // go to the replica search line at half rail
  real c_ml_ff       = 53.4;   // replica matchline, charge taken in the fall over its swing
  real trip_frac     = 0.346;  // matchline at the detector's output edge, over vddv
  real i_stack_ua    = 113.6;  // replica stack, mean over the fall
  real t_buf_ns      = 0.142;  // detector to sense clock
  real t_latch_ns    = 0.383;  // sense clock to the last done
  real t_complete_ns = 0.424;  // last done to the valid pin

  // CHARGE PER SEARCH
  real q_ctrl_fc  = 932.0;     // controller and go driver, one clock period
  real q_line_fc  = 76.7;      // one search-line column, driver and line
  real q_latch_fc = 104.7;     // one sense latch with its outputs
  real q_sclk_fc  = 258.3;     // detector and sense-clock buffer

  // PRECHARGE AND GATED RAIL
  // not taken from block runs, since no figure of the search depends on them
  real t_pre_ns        = 0.30; // go low to matchlines precharged and latches reset
  real t_ramp_ns       = 2.0;  // header on to vddv at vdd
  real t_clamp_ns      = 0.5;  // header off to vddv clamped
  real wake_rise_frac  = 0.80;
  real wake_fall_frac  = 0.40;
  real t_wake_ns       = 0.3;  // detector delay

  // RESULTS OF THE LAST SEARCH
  real    t_search_ns = 0.0;
  real    e_search_pj = 0.0;
  integer searches    = 0;

  // STATE
  real vddv = 0.0;
  real ml_v [0:15];
  real rml_v;
  real charge_fc;
  real eval_start;

  logic [15:0] store_x [0:15];
  logic [15:0] store_y [0:15];
  logic        go, sclk, evaluating, rail_up;
  logic [15:0] key_held;
  logic        report;

  function automatic real rail_volts(input real level);
    return level < 0.0 ? 0.0 : level;
  endfunction

  // a stored bit that differs from the key completes one stack; X if the bit is unknown
  function automatic integer stacks(input logic [15:0] x, input logic [15:0] y, input logic [15:0] k);
    integer count;
    if ($isunknown(x) || $isunknown(y)) return -1;
    count = 0;
    for (int b = 0; b < 16; b++) count = count + (k[b] ? y[b] : x[b]);
    return count;
  endfunction

  initial begin
    report = $test$plusargs("lm_report");
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref_frac=%f", vref_frac));
    void'($value$plusargs("t_go_ns=%f", t_go_ns));
    void'($value$plusargs("t_sl_ns=%f", t_sl_ns));
    void'($value$plusargs("c_ml_ff=%f", c_ml_ff));
    void'($value$plusargs("trip_frac=%f", trip_frac));
    void'($value$plusargs("i_stack_ua=%f", i_stack_ua));
    void'($value$plusargs("t_buf_ns=%f", t_buf_ns));
    void'($value$plusargs("t_latch_ns=%f", t_latch_ns));
    void'($value$plusargs("t_complete_ns=%f", t_complete_ns));
    void'($value$plusargs("t_pre_ns=%f", t_pre_ns));
    void'($value$plusargs("q_ctrl_fc=%f", q_ctrl_fc));
    void'($value$plusargs("q_line_fc=%f", q_line_fc));
    void'($value$plusargs("q_latch_fc=%f", q_latch_fc));
    void'($value$plusargs("q_sclk_fc=%f", q_sclk_fc));
    void'($value$plusargs("t_ramp_ns=%f", t_ramp_ns));
    void'($value$plusargs("wake_rise_frac=%f", wake_rise_frac));
    void'($value$plusargs("wake_fall_frac=%f", wake_fall_frac));
  end

  // Power-up contents are unknown, so a search of a row never written gives an unknown flag.
  initial begin
    for (int r = 0; r < 16; r++) begin
      store_x[r] = 'x;
      store_y[r] = 'x;
      ml_v[r]    = 0.0;
    end
    rml_v      = 0.0;
    go         = 1'b0;
    sclk       = 1'b0;
    evaluating = 1'b0;
    key_held   = '0;
    done       = '0;
    flag       = '0;
    wake_ok    = 1'b0;
    charge_fc  = 0.0;
  end

  // GATED RAIL
  // The header and clamp move vddv in 50 ps steps, a linear ramp up and down.
  always begin
    #0.05;
    if (hdr_on === 1'b1) vddv = vddv + vdd * 0.05 / t_ramp_ns;
    else vddv = vddv - vdd * 0.05 / t_clamp_ns;
    if (vddv > vdd) vddv = vdd;
    vddv = rail_volts(vddv);
  end

  assign rail_up = vddv > 0.9 * vdd;

  always @(vddv) begin
    if (!wake_ok && vddv >= wake_rise_frac * vdd) wake_ok <= #(t_wake_ns) 1'b1;
    if (wake_ok && vddv < wake_fall_frac * vdd) wake_ok <= #(t_wake_ns) 1'b0;
    if (hdr_on !== 1'b1) wake_ok <= 1'b0;
  end

  // matchlines and their precharge follow the rail while no search runs
  always @(vddv) begin
    if (!evaluating && !go) begin
      for (int r = 0; r < 16; r++) ml_v[r] = vddv;
      rml_v = vddv;
    end
  end

  // WRITES
  // The wordline drivers sit on the gated rail, the bit-line drivers on vdd.
  always @* begin
    if (wen === 1'b1 && rail_up) begin
      for (int r = 0; r < 16; r++) begin
        if (wl_en_n[r] === 1'b0) begin
          store_x[r] = wdata & wcare;
          store_y[r] = ~wdata & wcare;
        end
      end
    end
  end

  // GO DRIVER AND KEY LATCH
  // the driver sits on vddv, so a go_set that rises before the rail follows it once the rail is up
  always @(go_set or rail_up) go <= #(t_go_ns) (go_set === 1'b1) && rail_up;

  always @(posedge go) key_held = key;

  // SEARCH
  real    t_trip_ns;
  integer count [0:15];

  always @(posedge go) begin
    if (!park && rail_up) begin
      charge_fc  = q_ctrl_fc + 17 * q_line_fc;
      evaluating = 1'b1;
      #(t_sl_ns);
      eval_start = $realtime;
      for (int r = 0; r < 16; r++) count[r] = stacks(store_x[r], store_y[r], key_held);

      // replica: one stack against the matchline from vddv down to the trip
      t_trip_ns = c_ml_ff * vddv * (1.0 - trip_frac) / i_stack_ua;
      #(t_trip_ns);
      rml_v = vddv * trip_frac;
      #(t_buf_ns);
      if (!park) sclk = 1'b1;
    end
  end

  // LATCHES
  // Each row compares its matchline at the sense instant with vref.
  real    elapsed_ns, level;
  logic   decision [0:16];

  always @(posedge sclk) begin
    elapsed_ns = $realtime - eval_start;
    for (int r = 0; r < 16; r++) begin
      if (count[r] < 0) begin
        decision[r] = 1'bx;
        ml_v[r] = 0.0;
      end else begin
        level = vddv - count[r] * i_stack_ua * elapsed_ns / c_ml_ff;
        ml_v[r] = rail_volts(level);
        decision[r] = ml_v[r] > vref_frac * vdd;
      end
    end
    decision[16] = rml_v > vref_frac * vdd;
    charge_fc = charge_fc + q_sclk_fc + 17 * q_latch_fc;
    #(t_latch_ns);
    if (!park && sclk) begin
      for (int r = 0; r < 16; r++) flag[r] = decision[r];
      done = '1;
    end
  end

  // PRECHARGE AND RESET
  // go clears once every latch has decided; the matchlines then recharge from vddv.
  always @(negedge go) begin
    if (evaluating) begin
      for (int r = 0; r < 16; r++) begin
        if (count[r] > 0) begin
          level = vddv - count[r] * i_stack_ua * ($realtime - eval_start) / c_ml_ff;
          charge_fc = charge_fc + c_ml_ff * (vddv - rail_volts(level));
        end
      end
      level = vddv - i_stack_ua * ($realtime - eval_start) / c_ml_ff;
      charge_fc = charge_fc + c_ml_ff * (vddv - rail_volts(level));
      #(t_pre_ns);
      sclk       = 1'b0;
      done       = '0;
      evaluating = 1'b0;
      for (int r = 0; r < 16; r++) ml_v[r] = vddv;
      rml_v = vddv;
      e_search_pj = charge_fc * vdd * 1e-3;
      if (report) $display("lm_core: search %0d e_search_pj = %.4f", searches, e_search_pj);
    end
  end

  // PARK
  always @* begin
    if (park === 1'b1) begin
      flag = '0;
      done = '0;
      sclk = 1'b0;
    end
  end

endmodule
