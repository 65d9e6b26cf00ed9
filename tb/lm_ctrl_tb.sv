// Self-checking bench of the latchmatch pins against its own reference of entries and power states.

`timescale 1ns/1ps

module lm_ctrl_tb;

  localparam real PERIOD_NS      = 10.0;
  localparam real WAKE_LIMIT_NS  = 120.0;  // sleep fall to ready, and to the flags of a pending search
  localparam real FALL_LIMIT_NS  = 2.0;    // search rise to valid low
  localparam real RESULT_LIMIT_NS = 4.5;   // search rise to valid high
  localparam real POLL_NS        = 0.01;
  localparam int  REPORT_LIMIT   = 40;     // failure lines printed

  logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, search = 1'b0, we = 1'b0;
  logic [15:0] key = '0, wdata = '0, wcare = '0;
  logic [3:0]  waddr = '0;
  logic        ready, valid;
  logic [15:0] match;

  // DEVICE
`ifdef LM_FIXTURE
  lm_ctrl_fixture dut (
`else
  latchmatch dut (
`endif
    .clk(clk), .rst_n(rst_n), .sleep(sleep), .search(search), .key(key), .we(we), .waddr(waddr),
    .wdata(wdata), .wcare(wcare), .ready(ready), .valid(valid), .match(match)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // $isunknown of a concatenation reads 1 in this Icarus whatever the bits, so
  // unknowns are found by an XOR reduction instead.
  function automatic bit unknown(input logic [63:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // COUNTS
  int checks = 0, failures = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Every stretch of time with an unknown output is one failure.
  bit watch = 1'b0, unknown_now = 1'b0;
  int unknown_stretches = 0;

  always @(ready, valid, match, clk) begin
    if (watch && unknown({ready, valid, match})) begin
      if (!unknown_now) begin
        unknown_stretches++;
        failures++;
        if (failures <= REPORT_LIMIT)
          $display("FAIL at %0.3f ns: unknown output, ready=%b valid=%b match=%h", $realtime, ready, valid, match);
      end
      unknown_now = 1'b1;
    end else begin
      unknown_now = 1'b0;
    end
  end

  // VALID EDGES
  // The flags are taken 1 ps after each valid rise, so they must have settled with it.
  int          valid_rises = 0;
  logic [15:0] match_at_valid;

  always @(posedge valid) begin
    valid_rises++;
    #0.001 match_at_valid = match;
  end

  // REFERENCE
  logic [15:0] entry_data [16];
  logic [15:0] entry_care [16];

  function automatic logic [15:0] expected(input logic [15:0] probe);
    logic [15:0] found;
    for (int row = 0; row < 16; row++)
      found[row] = &(~entry_care[row] | ~(entry_data[row] ^ probe));
    return found;
  endfunction

  int unsigned seed = 32'h2545_f491;

  function automatic logic [15:0] random16();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed[23:8];
  endfunction

  // a key that matches row, with its don't-care bits drawn at random
  function automatic logic [15:0] hit_key(input int row);
    return (entry_data[row] & entry_care[row]) | (random16() & ~entry_care[row]);
  endfunction

  // a key one cared bit away from row, or a random key for an all-X row
  function automatic logic [15:0] miss_key(input int row);
    logic [15:0] probe;
    probe = hit_key(row);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (entry_care[row][(bit_index + row) % 16]) return probe ^ (16'h1 << ((bit_index + row) % 16));
    return probe;
  endfunction

  // WAITS
  realtime since;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_ready(input string after);
    since = $realtime;
    while (ready !== 1'b1 && $realtime - since < WAKE_LIMIT_NS) #(POLL_NS);
    check(ready === 1'b1, $sformatf("ready rises within %0.0f ns after %s", WAKE_LIMIT_NS, after));
  endtask

  // WRITES
  // Pins change 1 ns after a clk rise. ready is taken at the clk fall, where the
  // wordline strobe opens, and decides whether the reference takes the write.
  int writes_taken = 0, writes_refused = 0;

  task automatic write_entry(input int row, input logic [15:0] value, input logic [15:0] mask);
    @(posedge clk);
    #1;
    we = 1'b1;
    waddr = row[3:0];
    wdata = value;
    wcare = mask;
    @(negedge clk);
    if (ready === 1'b1) begin
      entry_data[row] = value;
      entry_care[row] = mask;
      writes_taken++;
    end else begin
      writes_refused++;
    end
  endtask

  task automatic write_end();
    @(posedge clk);
    #1;
    we = 1'b0;
  endtask

  // SEARCHES
  // One search with its key at the search rise: valid falls, rises with the
  // reference flags, stays high through the rest of the high phase and the
  // precharge, and the flags hold with it. search falls high_ns after its rise,
  // before the result where high_ns is short, since a started search must
  // run to completion.
  task automatic step(input realtime start, input real high_ns);
    #(POLL_NS);
    if (search === 1'b1 && $realtime - start >= high_ns) search = 1'b0;
  endtask

  task automatic search_once(input logic [15:0] probe, input real high_ns, input real low_ns, input string what);
    logic [15:0] want;
    int          rises;
    realtime     start;

    want = expected(probe);
    rises = valid_rises;
    start = $realtime;
    key = probe;
    search = 1'b1;

    while (valid !== 1'b0 && $realtime - start < FALL_LIMIT_NS) step(start, high_ns);
    check(valid === 1'b0, $sformatf("%s: valid falls as search %h starts", what, probe));
    while (valid_rises == rises && $realtime - start < RESULT_LIMIT_NS) step(start, high_ns);
    #0.002;
    check(valid_rises == rises + 1, $sformatf("%s: valid rises once within %0.1f ns of search %h", what,
                                              RESULT_LIMIT_NS, probe));
    check(match_at_valid === want, $sformatf("%s: flags %h at valid for key %h, expected %h", what,
                                             match_at_valid, probe, want));

    if ($realtime - start < high_ns) begin
      #(high_ns - ($realtime - start));
      check(valid === 1'b1 && valid_rises == rises + 1 && match === want,
            $sformatf("%s: valid %b after %0d rises and flags %h at the end of the high phase, expected 1, 1, %h",
                      what, valid, valid_rises - rises, match, want));
    end
    search = 1'b0;
    #(low_ns - 0.1);
    check(valid === 1'b1 && valid_rises == rises + 1 && match === want,
          $sformatf("%s: valid %b after %0d rises and flags %h through precharge, expected 1, 1, %h", what, valid,
                    valid_rises - rises, match, want));
    #0.1;
  endtask

  // SLEEP PULSES
  // sleep rises offset_ns after a clk rise and stays high width_ns. Counted from
  // the rise, the state reaches DRAIN (ready low) by the third clk edge and PARK
  // (flags and valid forced low) by the sixth. A pending search rises 6.5 periods
  // into the pulse and must give one result after the wake.
  task automatic sleep_pulse(input real offset_ns, input real width_ns, input bit pending);
    logic [15:0] probe;
    logic [15:0] want;
    int          rises;
    realtime     fall;
    string       what;

    what = $sformatf("sleep pulse of %0.1f ns at %0.1f ns after clk", width_ns, offset_ns);
    @(posedge clk);
    #(offset_ns < 0 ? PERIOD_NS + offset_ns : offset_ns);
    sleep = 1'b1;
    if (pending) begin
      #(6.5 * PERIOD_NS);
      probe = miss_key(random16() % 16);
      want = expected(probe);
      rises = valid_rises;
      key = probe;
      search = 1'b1;
      #(width_ns - 6.5 * PERIOD_NS);
    end else begin
      #(width_ns);
    end

    if (width_ns >= 4 * PERIOD_NS)
      check(ready === 1'b0, $sformatf("%s: ready low at its end", what));
    if (width_ns >= 7 * PERIOD_NS)
      check(valid === 1'b0 && match === '0, $sformatf("%s: valid %b and flags %h low at its end", what, valid, match));
    sleep = 1'b0;
    fall = $realtime;

    if (pending) begin
      check(valid_rises == rises, $sformatf("%s: no result while asleep", what));
      while (valid_rises == rises && $realtime - fall < WAKE_LIMIT_NS) #(POLL_NS);
      #0.002;
      check(valid_rises == rises + 1 && match_at_valid === want,
            $sformatf("%s: pending search %h gives %0d results, flags %h, expected one with %h", what, probe,
                      valid_rises - rises, match_at_valid, want));
      $display("note: %s: pending search settled %0.3f ns after the sleep fall", what, $realtime - 0.002 - fall);
      #(PERIOD_NS);
      search = 1'b0;
      #(PERIOD_NS);
      check(valid_rises == rises + 1 && valid === 1'b1 && match === want,
            $sformatf("%s: pending search held, valid %b, flags %h", what, valid, match));
    end
    // ready can still fall on the first two clk edges after the sleep fall
    cycles(3);
    wait_ready(what);
    cycles(2);
    check(ready === 1'b1, $sformatf("%s: ready stays high", what));
    #(1.0 + (random16() % 80) * 0.1);
    search_once(hit_key(random16() % 16), 8.0, 8.0, $sformatf("%s, next search", what));
  endtask

  // SEQUENCE
  initial begin
    logic [15:0] probe;
    int          rises;

    // reset at power-up with sleep low
    #20;
    watch = 1'b1;
    #20;
    check(ready === 1'b0 && valid === 1'b0 && match === '0,
          $sformatf("in reset with sleep low: ready %b valid %b flags %h, expected 0 0 0000", ready, valid, match));
    #2 rst_n = 1'b1;
    wait_ready("reset with sleep low");
    check(valid === 1'b0 && match === '0, "no result before the first search");

    // entries: an all-X row, rows one bit apart, sparse and dense don't-cares
    for (int row = 0; row < 16; row++) begin
      logic [15:0] value, mask;
      value = random16();
      case (row)
        0: mask = '0;
        1: mask = '1;
        2: begin value = entry_data[1] ^ 16'h0020; mask = '1; end
        3: mask = '1;
        4: mask = 16'h0100;
        default: mask = random16() | random16();
      endcase
      write_entry(row, value, mask);
    end
    write_end();
    check(writes_taken == 16, $sformatf("%0d of 16 writes taken with ready high", writes_taken));

    // a hit and a one-bit miss on every row, then all 0 and all 1
    for (int row = 0; row < 16; row++) begin
      #(0.3 + (random16() % 90) * 0.1);
      search_once(hit_key(row), 8.0, 8.0, $sformatf("hit on row %0d", row));
      #(0.3 + (random16() % 90) * 0.1);
      search_once(miss_key(row), 8.0, 8.0, $sformatf("miss on row %0d", row));
    end
    search_once(16'h0000, 8.0, 8.0, "key 0000");
    search_once(16'hffff, 8.0, 8.0, "key ffff");

    // held for six periods, then released
    search_once(hit_key(7), 60.0, 8.0, "held search");

    // released before the result
    for (int count = 0; count < 6; count++)
      search_once(count % 2 ? miss_key(count + 8) : hit_key(count + 8), 0.5 + 0.3 * count, 8.0, "released early");

    // back to back at 100 MHz
    for (int count = 0; count < 16; count++)
      search_once(count % 2 ? miss_key(random16() % 16) : hit_key(random16() % 16), 5.0, 5.0, "back to back");

    // a search while asleep that ends before the wake gives no result
    sleep = 1'b1;
    cycles(12);
    rises = valid_rises;
    key = hit_key(3);
    search = 1'b1;
    cycles(2);
    search = 1'b0;
    cycles(2);
    check(valid_rises == rises && valid === 1'b0 && match === '0, "a search released while asleep gives no result");
    sleep = 1'b0;
    wait_ready("a search while asleep");
    cycles(3);
    check(valid_rises == rises && valid === 1'b0, "no result after the wake without a search");
    search_once(hit_key(3), 8.0, 8.0, "after a search while asleep");

    // sleep pulses of every width at both clk phases, and a pending search in
    // every pulse that reaches PARK, at alternate widths
    for (int phase = 0; phase < 2; phase++) begin
      for (int periods = 1; periods <= 14; periods++) begin
        sleep_pulse(phase ? 6.0 : 1.0, periods * PERIOD_NS, 1'b0);
        sleep_pulse(phase ? 6.0 : 1.0, periods * PERIOD_NS + 5.0, periods >= 8);
      end
      sleep_pulse(phase ? 6.0 : 1.0, 200.0, 1'b1);
      sleep_pulse(phase ? 6.0 : 1.0, 400.0, 1'b0);
    end

    // sleep edges just ahead of a clk edge, and falls around the entry to OFF
    for (int periods = 1; periods <= 12; periods++)
      sleep_pulse(-0.2, periods * PERIOD_NS, periods >= 8);
    for (int step = -3; step <= 5; step++)
      sleep_pulse(1.0, 6 * PERIOD_NS - 1.0 + step * 0.1, 1'b0);
    for (int step = -3; step <= 5; step++)
      sleep_pulse(1.0, 7 * PERIOD_NS - 1.0 + step * 0.1, 1'b1);

    // writes every cycle while sleep rises, then searches on each written row
    begin
      logic [15:0] value [8];
      for (int row = 8; row < 16; row++) value[row - 8] = ~entry_data[row];
      @(posedge clk);
      #1 sleep = 1'b1;
      for (int row = 8; row < 16; row++) write_entry(row, value[row - 8], '1);
      write_end();
      cycles(10);
      sleep = 1'b0;
      wait_ready("writes during entry");
      for (int row = 8; row < 16; row++)
        search_once(value[row - 8], 8.0, 8.0, $sformatf("written during entry, row %0d", row));
    end

    // reset with sleep high: writes in reset and while asleep are refused
    cycles(2);
    #3;
    sleep = 1'b1;
    rst_n = 1'b0;
    cycles(3);
    check(ready === 1'b0 && valid === 1'b0,
          $sformatf("in reset with sleep high: ready %b valid %b, expected 0 0", ready, valid));
    for (int row = 0; row < 4; row++) write_entry(row, ~entry_data[row], '1);
    #2 rst_n = 1'b1;
    for (int row = 4; row < 8; row++) write_entry(row, ~entry_data[row], '1);
    write_end();
    cycles(12);
    check(ready === 1'b0 && valid === 1'b0 && match === '0,
          $sformatf("asleep after reset with sleep high: ready %b valid %b flags %h", ready, valid, match));
    check(writes_refused >= 8, $sformatf("%0d writes refused with ready low", writes_refused));

    // writes every cycle from the wake on: the first ones are refused
    sleep = 1'b0;
    for (int row = 0; row < 12; row++) write_entry(row, random16(), random16() | random16());
    write_end();
    check(ready === 1'b1, "ready high after the writes at wake");
    for (int row = 0; row < 16; row++)
      search_once(hit_key(row), 8.0, 8.0, $sformatf("after writes at wake, row %0d", row));

    // reset with sleep low in the middle of a held result
    search_once(hit_key(5), 8.0, 8.0, "before a reset with sleep low");
    #2 rst_n = 1'b0;
    #3;
    check(ready === 1'b0 && valid === 1'b0,
          $sformatf("in reset with sleep low: ready %b valid %b, expected 0 0", ready, valid));
    cycles(2);
    #4 rst_n = 1'b1;
    wait_ready("reset with sleep low");
    for (int row = 0; row < 16; row += 5)
      search_once(miss_key(row), 8.0, 8.0, $sformatf("after reset with sleep low, row %0d", row));

    // the watch on unknown outputs counts as one check
    cycles(2);
    checks++;
    $display("note: %0d writes taken, %0d refused, %0d stretches with an unknown output",
             writes_taken, writes_refused, unknown_stretches);
    $display("ctrl_bench.checks = %0d", checks);
    $display("ctrl_bench.failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #2_000_000;
    $display("FAIL: the bench did not finish within 2 ms");
    $fatal(1);
  end

endmodule
