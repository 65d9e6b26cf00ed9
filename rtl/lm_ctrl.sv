// Power sequencing, search launch and write strobes of the latchmatch macro.

module lm_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sleep,
  input  logic        search,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic        wake_ok,
  input  logic [16:0] done,
  input  logic [15:0] flag,
  output logic        ready,
  output logic        valid,
  output logic [15:0] match,
  output logic        hdr_on,
  output logic        park,
  output logic        go,
  output logic        wen,
  output logic [15:0] wl_en
);

  // Thermometer code. hold, park_state and hdr_off feed asynchronous gates and
  // must come straight from their own flops to avoid decode glitches.
  typedef enum logic [4:0] {
    WAKE   = 5'b00000,
    AWAKE  = 5'b00001,
    DRAIN  = 5'b00010,
    PARK   = 5'b00110,
    OFF    = 5'b01110,
    ASLEEP = 5'b11110
  } power_state_t;

  power_state_t state, state_next;
  logic [1:0]   drain_count;
  logic         awake, hold, park_state, hdr_off, asleep;

  logic blocked, unblocked, blocked_reset_n, clk_gated, clk_gated_n, clk_fsm, fsm_enable;
  logic sleep_meta, sleep_sync, wake_meta, wake_sync, go_meta, go_sync;
  logic wake_ok_stage, wake_okd, isolate, isolate_n, accept, accept_late;
  logic go_clk, go_q, go_n, go_reset_n;
  logic all_done, result_valid, valid_reset_n;
  logic [15:0] row_select;

  assign {asleep, hdr_off, park_state, hold, awake} = state;

  // CLOCK BLOCK
  // blocked moves on the falling edge, which closes the pin gate while clk is
  // low. sleep low clears it at once, without waiting for clk.
  // clk drives only the input of a gate that unblocked holds off, so a running
  // clk draws no switching current inside the cell in power-down.
  sg13g2_and2_1 clock_pin_gate (.X(clk_gated), .A(clk), .B(unblocked));
  sg13g2_inv_2 clock_invert (.Y(clk_gated_n), .A(clk_gated));

  assign blocked_reset_n = sleep & rst_n;
  sg13g2_dfrbp_1 block_flop (.Q(blocked), .Q_N(unblocked), .CLK(clk_gated_n), .D(asleep), .RESET_B(blocked_reset_n));

  // The asynchronous unblock can cut a runt pulse at the pin gate. The enable
  // stays low in ASLEEP until sleep_sync falls and changes only from flops on
  // clk_gated, which keeps the runt away from the state flops.
  assign fsm_enable = ~asleep | ~sleep_sync;
  sg13g2_lgcp_1 fsm_clock_gate (.GCLK(clk_fsm), .CLK(clk_gated), .GATE(fsm_enable));

  // SYNCHRONISERS
  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      {sleep_sync, sleep_meta} <= '0;
      {wake_sync, wake_meta}   <= '0;
      {go_sync, go_meta}       <= '0;
    end else begin
      {sleep_sync, sleep_meta} <= {sleep_meta, sleep};
      {wake_sync, wake_meta}   <= {wake_meta, wake_ok};
      {go_sync, go_meta}       <= {go_meta, go_q};
    end
  end

  // POWER STATES
  always_comb begin
    state_next = state;
    case (state)
      WAKE:    if (sleep_sync) state_next = DRAIN;
               else if (wake_sync) state_next = AWAKE;
      AWAKE:   if (sleep_sync) state_next = DRAIN;
      DRAIN:   if (!sleep_sync) state_next = WAKE;
               else if (drain_count == 2'd2 && !go_sync) state_next = PARK;
      PARK:    if (sleep_sync) state_next = OFF;
               else state_next = WAKE;
      OFF:     if (sleep_sync) state_next = ASLEEP;
               else state_next = WAKE;
      ASLEEP:  if (!sleep_sync) state_next = WAKE;
      default: state_next = WAKE;
    endcase
  end

  always_ff @(posedge clk_fsm or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WAKE;
      drain_count <= '0;
    end else begin
      state <= state_next;
      if (state != DRAIN) drain_count <= '0;
      else if (drain_count != 2'd2) drain_count <= drain_count + 2'd1;
    end
  end

  sg13g2_buf_2 ready_driver (.X(ready), .A(awake));

  // ASYNCHRONOUS TERMS
  sg13g2_nand2_1 header_gate (.Y(hdr_on), .A(hdr_off), .B(sleep));

  // wake_okd trails wake_ok by the minimum precharge interval (0.5 ns at slow).
  // One dlygate4sd3_1 gives only 0.44 ns at slow and -40 C, hence the second cell.
  sg13g2_dlygate4sd3_1 wake_delay_first (.X(wake_ok_stage), .A(wake_ok));
  sg13g2_dlygate4sd2_1 wake_delay_second (.X(wake_okd), .A(wake_ok_stage));

  assign isolate = ~wake_okd | (park_state & sleep);

  sg13g2_buf_8 park_driver (.X(park), .A(isolate));
  sg13g2_inv_2 isolate_invert (.Y(isolate_n), .A(isolate));

  // SEARCH LAUNCH
  // go is set by a rising edge of search AND accept and cleared by completion,
  // park or reset, never by search falling.
  // accept is built from isolate instead of wake_okd (the same function, since
  // park_state implies hold) and then delayed. On a wake it rises only after
  // the go reset has been released, to avoid losing a pending search to the
  // recovery time of go_flop.
  sg13g2_a21oi_1 accept_gate (.Y(accept), .A1(hold), .A2(sleep), .B1(isolate));
  sg13g2_dlygate4sd3_1 accept_delay (.X(accept_late), .A(accept));
  sg13g2_and2_1 search_gate (.X(go_clk), .A(search), .B(accept_late));
  assign go_reset_n = rst_n & ~all_done & ~isolate;
  sg13g2_dfrbpq_1 go_flop (.Q(go_q), .CLK(go_clk), .D(1'b1), .RESET_B(go_reset_n));
  sg13g2_buf_8 go_driver (.X(go), .A(go_q));

  // RESULTS
  assign all_done      = &done;
  assign valid_reset_n = rst_n & ~isolate;
  sg13g2_dfrbpq_1 valid_flop (.Q(result_valid), .CLK(all_done), .D(1'b1), .RESET_B(valid_reset_n));

  assign go_n = ~go_q;
  sg13g2_and3_2 valid_driver (.X(valid), .A(go_n), .B(result_valid), .C(isolate_n));

  // park clamps the flag nodes and clears their latches from the always-on side, so the
  // pins need plain buffers, not isolation gates, and leak less in power-down.
  for (genvar i = 0; i < 16; i++) begin : match_bit
    sg13g2_buf_1 driver (.X(match[i]), .A(flag[i]));
  end

  // WRITES
  // row_select settles while clk is high. Only clk_gated_n moves while clk is
  // low, which keeps wl_en free of glitches.
  sg13g2_and2_2 write_driver (.X(wen), .A(we), .B(awake));
  assign row_select = (we && awake) ? 16'(1) << waddr : '0;

  for (genvar i = 0; i < 16; i++) begin : row
    sg13g2_and2_1 wordline_gate (.X(wl_en[i]), .A(row_select[i]), .B(clk_gated_n));
  end

endmodule
