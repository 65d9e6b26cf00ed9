// Test fixture with the macro's pins: lm_ctrl around a behavioural stand-in for the analog core.

`timescale 1ns/1ps

module lm_ctrl_fixture #(
  parameter real WAKE_NS  = 2.0,   // hdr_on rise to wake_ok
  parameter real CLEAR_NS = 0.2,   // hdr_on fall to wake_ok cleared
  parameter real EVAL_NS  = 2.0,   // go rise to every latch decided
  parameter real RESET_NS = 0.5    // go fall to the latches reset
) (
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

  logic        hdr_on, park, go, wen, wake_ok;
  logic [15:0] wl_en_n;
  logic [16:0] done;

  lm_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .sleep(sleep), .search(search), .we(we), .waddr(waddr),
    .wake_ok(wake_ok), .done(done), .ready(ready), .valid(valid), .hdr_on(hdr_on), .park(park),
    .go(go), .wen(wen), .wl_en_n(wl_en_n)
  );

  // RAIL AND WAKE DETECTOR
  // The rail starts down, as at power-up, and an unknown hdr_on counts as off.
  // Inertial delays drop header pulses shorter than the rail can follow.
  logic header_on, rail_up;

  assign header_on = (hdr_on === 1'b1);
  assign #(WAKE_NS, CLEAR_NS) rail_up = header_on;
  assign wake_ok = (rail_up === 1'b1);

  // ARRAY
  // Every cell powers up storing 0 and the flag latches cleared, so a search
  // before the first write gives known flags.
  logic [15:0] data [16];
  logic [15:0] care [16];
  logic [15:0] key_held, flags;

  initial begin
    for (int row = 0; row < 16; row++) begin
      data[row] = '0;
      care[row] = '1;
    end
    flags = '0;
  end

  always @* begin
    for (int row = 0; row < 16; row++) begin
      if (wen === 1'b1 && wl_en_n[row] === 1'b0) begin
        data[row] = wdata;
        care[row] = wcare;
      end
    end
  end

  // SENSE PATH
  // A go shorter than EVAL_NS never decides, as a cut search would not.
  logic decided;

  always @(posedge go) key_held = key;

  assign #(EVAL_NS, RESET_NS) decided = (go === 1'b1) && (park === 1'b0);
  // done follows the flags by 10 ps, because valid must find them settled.
  assign #0.01 done = {17{decided}};

  function automatic logic [15:0] compare(logic [15:0] probe);
    logic [15:0] found;
    for (int row = 0; row < 16; row++)
      found[row] = &(~care[row] | ~(data[row] ^ probe));
    return found;
  endfunction

  always @(posedge decided or posedge park)
    if (park) flags <= '0;
    else flags <= compare(key_held);

  assign match = park ? '0 : flags;

endmodule
