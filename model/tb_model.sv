// Writes the entries through the controller, runs one search and prints the model's figures.
`timescale 1ns/1ps

module tb_model;

  logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, search = 1'b0, we = 1'b0;
  logic [15:0] key = '0, wdata = '0, wcare = '0;
  logic [3:0]  waddr = '0;
  logic        ready, valid;
  logic [15:0] match;

  logic [15:0] data [0:15];
  logic [15:0] care [0:15];
  logic [15:0] search_key, expected;
  string       entries;

  latchmatch dut (.*);

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("entries=%s", entries)) $fatal(1, "tb_model: no +entries=FILE given");
    if (!$value$plusargs("key=%h", search_key)) $fatal(1, "tb_model: no +key=HEX given");
    if (!$value$plusargs("expected=%h", expected)) $fatal(1, "tb_model: no +expected=HEX given");
    $readmemh(entries, data, 0, 15);
    $readmemh({entries, ".care"}, care, 0, 15);
    for (int r = 0; r < 16; r++)
      if ($isunknown(data[r]) || $isunknown(care[r])) $fatal(1, "tb_model: entry %0d is not readable in %s", r, entries);

    // RESET AND WAKE
    #3 rst_n = 1'b1;
    fork
      wait (ready === 1'b1);
      begin #500; $fatal(1, "tb_model: ready never rose"); end
    join_any
    disable fork;

    // WRITES
    // launched 1 ns after a rising clk edge, as from a user flop
    for (int r = 0; r < 16; r++) begin
      @(posedge clk);
      #1 we = 1'b1;
      waddr = r[3:0];
      wdata = data[r];
      wcare = care[r];
    end
    @(posedge clk);
    #1 we = 1'b0;

    // SEARCH
    @(negedge clk);
    search = 1'b1;
    key = search_key;
    fork
      wait (valid === 1'b1);
      begin #20; $fatal(1, "tb_model: valid never rose"); end
    join_any
    disable fork;
    #4 search = 1'b0;
    #10;
    if (match !== expected) $fatal(1, "tb_model: flags %h, expected %h", match, expected);
    $display("t_search_ns = %.6f", dut.u_core.t_search_ns);
    $display("e_search_pj = %.6f", dut.u_core.e_search_pj);
    $finish;
  end

endmodule
