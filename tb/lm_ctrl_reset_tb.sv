// Reset test of lm_ctrl: every output known, and at its reset value, after each reset.

`timescale 1ns/1ps

module lm_ctrl_reset_tb;

  localparam real PERIOD_NS    = 10.0;
  localparam int  REPORT_LIMIT = 40;

  logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, search = 1'b0, we = 1'b0;
  logic [15:0] key = 16'h5a5a, wdata = 16'h00ff, wcare = '1;
  logic [3:0]  waddr = 4'd3;
  logic        ready, valid;
  logic [15:0] match;

  lm_ctrl_fixture fixture (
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

  // OUTPUTS
  wire [15:0] wl_en_n = fixture.ctrl.wl_en_n;
  wire        hdr_on = fixture.ctrl.hdr_on;
  wire        park = fixture.ctrl.park;
  wire        go = fixture.ctrl.go;
  wire        wen = fixture.ctrl.wen;

  function automatic string outputs();
    return $sformatf("ready=%b valid=%b match=%h hdr_on=%b park=%b go=%b wen=%b wl_en_n=%h",
                     ready, valid, match, hdr_on, park, go, wen, wl_en_n);
  endfunction

  // Sampled on both clk edges over count periods: each sample with an unknown
  // output is one check.
  task automatic known_for(input int count, input string what);
    repeat (2 * count) begin
      @(clk);
      #0.5;
      check(!unknown({ready, valid, match, hdr_on, park, go, wen, wl_en_n}),
            $sformatf("%s: unknown output, %s", what, outputs()));
    end
  endtask

  // values that reset forces whatever came before
  task automatic in_reset(input string what);
    check({ready, valid, go, wen, hdr_on, wl_en_n} === {1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 16'hffff},
          $sformatf("%s: %s, expected ready, valid, go and wen low, hdr_on high, wl_en_n ffff", what, outputs()));
    check(!unknown({park, match}), $sformatf("%s: park or match unknown, %s", what, outputs()));
  endtask

  task automatic awake_after(input string what);
    check({ready, hdr_on, park} === 3'b110, $sformatf("%s: %s, expected ready and hdr_on high, park low", what, outputs()));
  endtask

  task automatic asleep_after(input string what);
    check({ready, valid, hdr_on, park, match} === {1'b0, 1'b0, 1'b0, 1'b1, 16'h0000},
          $sformatf("%s: %s, expected hdr_on low, park high, the rest low", what, outputs()));
  endtask

  initial begin
    // power-up with sleep low, writes and a search requested in reset
    we = 1'b1;
    search = 1'b1;
    #32;
    in_reset("power-up reset, sleep low");
    #0.7 rst_n = 1'b1;
    known_for(2, "after power-up reset");
    search = 1'b0;
    we = 1'b0;
    known_for(8, "after power-up reset");
    awake_after("after power-up reset");

    // reset in the middle of a search
    #3.3 search = 1'b1;
    #1.0 rst_n = 1'b0;
    #1.0;
    in_reset("reset during a search");
    search = 1'b0;
    #12 rst_n = 1'b1;
    known_for(8, "after reset during a search");
    awake_after("after reset during a search");

    // reset with sleep high, released in the low clk phase
    @(posedge clk);
    #6 sleep = 1'b1;
    rst_n = 1'b0;
    #15;
    in_reset("reset with sleep high");
    #3 rst_n = 1'b1;
    known_for(14, "after reset with sleep high");
    asleep_after("after reset with sleep high");

    // reset while asleep, with the clock blocked, and sleep still high
    #2 rst_n = 1'b0;
    #7;
    in_reset("reset while asleep");
    #5 rst_n = 1'b1;
    known_for(14, "after reset while asleep");
    asleep_after("after reset while asleep");

    // reset and wake at once
    @(posedge clk);
    #1 rst_n = 1'b0;
    sleep = 1'b0;
    #12;
    in_reset("reset at the wake");
    #1 rst_n = 1'b1;
    known_for(8, "after reset at the wake");
    awake_after("after reset at the wake");

    $display("ctrl_reset.checks = %0d", checks);
    $display("ctrl_reset.failures = %0d", failures);
    $finish;
  end

endmodule
