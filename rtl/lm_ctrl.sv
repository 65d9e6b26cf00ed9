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
  output logic        ready,
  output logic        valid,
  output logic        hdr_on,
  output logic        park,
  output logic        go,
  output logic        wen,
  output logic [15:0] wl_en_n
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
  logic sleep_meta, sleep_sync, wake_meta, wake_sync;
  logic wake_ok_stage, wake_okd, isolate, accept, accept_late;
  logic go_reset_n;
  logic all_done;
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
    end else begin
      {sleep_sync, sleep_meta} <= {sleep_meta, sleep};
      {wake_sync, wake_meta}   <= {wake_meta, wake_ok};
    end
  end

  // POWER STATES
  always_comb begin
    state_next = state;
    case (state)
      WAKE:    if (sleep_sync) state_next = DRAIN;
               else if (wake_sync) state_next = AWAKE;
      AWAKE:   if (sleep_sync) state_next = DRAIN;
      // Two cycles in DRAIN outlast any search, which ends within 4 ns once
      // accept has fallen with hold.
      DRAIN:   if (!sleep_sync) state_next = WAKE;
               else if (drain_count == 2'd2) state_next = PARK;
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
  sg13g2_dlygate4sd1_1 wake_delay_second (.X(wake_okd), .A(wake_ok_stage));

  // ISOLATION
  // stale is set while the header is off and cleared once wake_okd has fallen, so
  // isolation is released only by a fresh rise of wake_okd. Otherwise sleep falling
  // just after the header went off released isolation on a wake_okd still high from
  // before, and park rose again when the cleared wake_ok reached wake_okd.
  // A header pulse too short to clear the detector leaves wake_ok high, so stale
  // also clears once the header has been back on for the timer's delay with
  // wake_ok still high. The delay must outlast the detector's answer to any pulse
  // that it does see, which came 0.11 ns after hdr_on rose in the controller power
  // bench at typ, after a 0.19 ns header pulse.
  logic stale, stale_n, stale_armed, stale_timer_stage, stale_timer, stale_done_n, park_hold_n;

  sg13g2_nand2_1 stale_set (.Y(stale), .A(hdr_on), .B(stale_n));
  sg13g2_nand4_1 stale_clear (.Y(stale_n), .A(stale), .B(wake_okd), .C(stale_done_n), .D(rst_n));
  sg13g2_and2_1 stale_arm (.X(stale_armed), .A(hdr_on), .B(stale));
  sg13g2_dlygate4sd3_1 stale_timer_first (.X(stale_timer_stage), .A(stale_armed));
  sg13g2_dlygate4sd1_1 stale_timer_second (.X(stale_timer), .A(stale_timer_stage));
  sg13g2_nand2_1 stale_done (.Y(stale_done_n), .A(stale_timer), .B(wake_ok));

  sg13g2_nand2_1 park_hold_gate (.Y(park_hold_n), .A(park_state), .B(sleep));
  sg13g2_nand3_1 isolate_gate (.Y(isolate), .A(wake_okd), .B(stale_n), .C(park_hold_n));

  sg13g2_buf_4 park_driver (.X(park), .A(isolate));

  // SEARCH LAUNCH
  // go is set by search AND accept and cleared by completion, park or reset,
  // never by search falling. It is a NAND latch rather than a flop, which took
  // 0.3 ns from clock to output at slow. armed falls once go is set and rises
  // again only after go has cleared with search low, so a search held high
  // starts exactly one go. Reset disarms it while search is high, because the
  // loop has no other known state at power-up, so a search held through reset
  // starts none. go leaves here unbuffered, and its driver sits in
  // the gated domain, where it leaks nothing in power-down.
  // accept is built from isolate instead of wake_okd (the same function, since
  // park_state implies hold) and then delayed. On a wake it rises only after
  // go_reset_n has been released, so a pending search is never set and
  // cleared at once.
  logic go_set_n, go_keep_n, armed, seen;

  sg13g2_a21oi_1 accept_gate (.Y(accept), .A1(hold), .A2(sleep), .B1(isolate));
  sg13g2_dlygate4sd1_1 accept_delay (.X(accept_late), .A(accept));
  assign go_reset_n = rst_n & ~all_done & ~isolate;

  // The enable settles before search rises, so search passes one NAND2 instead of a
  // four-high stack, which took 0.16 ns more at slow_cold.
  logic search_enable;

  sg13g2_and3_1 search_enable_gate (.X(search_enable), .A(accept_late), .B(armed), .C(rst_n));
  sg13g2_nand2_2 search_gate (.Y(go_set_n), .A(search), .B(search_enable));
  sg13g2_nand2_1 go_keep (.Y(go_keep_n), .A(go), .B(go_reset_n));
  sg13g2_nand2_2 go_latch (.Y(go), .A(go_set_n), .B(go_keep_n));
  sg13g2_a21oi_1 arm_gate (.Y(armed), .A1(seen), .A2(search), .B1(go));
  sg13g2_nand2_1 seen_gate (.Y(seen), .A(armed), .B(rst_n));

  // RESULTS
  // Completion of all 17 latches, placed by hand as a three-level tree of
  // three-input gates. The synthesised tree ended in a 1x four-input NOR and
  // took 0.5 ns at typ.
  logic [5:0] done_group_n;
  logic [2:0] done_pair;
  logic       all_done_n, hold_valid, valid_keep_n;

  for (genvar i = 0; i < 5; i++) begin : done_group
    sg13g2_nand3_1 gate (.Y(done_group_n[i]), .A(done[3*i]), .B(done[3*i+1]), .C(done[3*i+2]));
  end
  sg13g2_nand2_1 done_group_last (.Y(done_group_n[5]), .A(done[15]), .B(done[16]));
  for (genvar i = 0; i < 3; i++) begin : done_pair_gate
    sg13g2_nor2_1 gate (.Y(done_pair[i]), .A(done_group_n[2*i]), .B(done_group_n[2*i+1]));
  end
  sg13g2_nand3_1 done_gate (.Y(all_done_n), .A(done_pair[0]), .B(done_pair[1]), .C(done_pair[2]));
  assign all_done = ~all_done_n;

  // valid is set by completion and held by a NAND loop until the next go,
  // isolation or reset, and drives its pin straight from the loop. Isolation
  // needs no gate of its own, because park holds every done low and hold_valid
  // low. A flop here, or a wait for go to clear, cost 0.3 ns.
  assign hold_valid = ~(go | isolate | ~rst_n);
  sg13g2_nand2_1 valid_keep (.Y(valid_keep_n), .A(valid), .B(hold_valid));
  sg13g2_nand2_2 valid_set (.Y(valid), .A(all_done_n), .B(valid_keep_n));

  // WRITES
  // row_select settles while clk is high. Only clk_gated_n moves while clk is
  // low, which keeps wl_en_n free of glitches. The gates are NANDs, which leak
  // a quarter of an AND2 with the row deselected in power-down.
  sg13g2_and2_2 write_driver (.X(wen), .A(we), .B(awake));
  assign row_select = (we && awake) ? 16'(1) << waddr : '0;

  for (genvar i = 0; i < 16; i++) begin : row
    sg13g2_nand2_1 wordline_gate (.Y(wl_en_n[i]), .A(row_select[i]), .B(clk_gated_n));
  end

endmodule
