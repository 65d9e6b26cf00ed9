// latchmatch macro: the real controller around a real-number model of the analog blocks.
`timescale 1ns/1ps

module latchmatch (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sleep,
  input  logic        search,
  input  logic [15:0] key,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic [15:0] wdata,
  input  logic [15:0] wcare,
  output logic        ready,
  output logic        valid,
  output logic [15:0] match
);

  logic        wake_ok, hdr_on, park, go_set, wen, valid_loop;
  logic [16:0] done;
  logic [15:0] wl_en_n;

  lm_ctrl u_ctrl (
    .clk     (clk),
    .rst_n   (rst_n),
    .sleep   (sleep),
    .search  (search),
    .we      (we),
    .waddr   (waddr),
    .wake_ok (wake_ok),
    .done    (done),
    .ready   (ready),
    .valid   (valid_loop),
    .hdr_on  (hdr_on),
    .park    (park),
    .go      (go_set),
    .wen     (wen),
    .wl_en_n (wl_en_n)
  );

  lm_core u_core (
    .hdr_on  (hdr_on),
    .park    (park),
    .go_set  (go_set),
    .key     (key),
    .wen     (wen),
    .wl_en_n (wl_en_n),
    .wdata   (wdata),
    .wcare   (wcare),
    .wake_ok (wake_ok),
    .done    (done),
    .flag    (match)
  );

  // OUTPUT PATH
  // The kit cells carry no delay, so the completion path's delay is put on the rise of valid
  // here. A fall or an unknown passes at once.
  always @(valid_loop) begin
    if (valid_loop === 1'b1) valid <= #(u_core.t_complete_ns) valid_loop;
    else valid <= valid_loop;
  end

  // SEARCH TIME
  real search_rise;

  initial search_rise = 0.0;

  always @(posedge search) search_rise = $realtime;

  always @(posedge valid) begin
    if (u_core.evaluating || u_core.done !== '0 || u_core.sclk) begin
      u_core.searches = u_core.searches + 1;
      u_core.t_search_ns = $realtime - search_rise;
      if (u_core.report) $display("lm_core: search %0d t_search_ns = %.4f", u_core.searches, u_core.t_search_ns);
    end
  end

endmodule
