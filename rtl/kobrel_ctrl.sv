// ----------------------------------------------------------------------------
// rtl/kobrel_ctrl.sv  qualification counter and power-down sequencer
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module kobrel_ctrl (
    input  logic clk_r,    // sliced crystal clock
    input  logic det,      // amplitude above threshold (asynchronous)
    input  logic en,       // enable pin (asynchronous)
    input  logic bias_ok,  // bias current established
    input  logic ana_en,   // analog enable from the clock gate cell
    output logic clk_en,   // to the clock gate latch; moves on clk_r rising only
    output logic rdy,      // clock released; moves on clk_r rising or at the clear
    output logic stop      // shutdown committed and clk_en low: ana_en may fall
);

  // reset synchroniser: clear at once, release on the second clk_r edge
  logic arst_n;
  logic [1:0] rsync;
  logic rst_n;

  assign arst_n = ana_en & bias_ok;

  always_ff @(posedge clk_r or negedge arst_n)
    if (!arst_n) rsync <= 2'b00;
    else rsync <= {rsync[0], 1'b1};

  assign rst_n = rsync[1];

  // en synchroniser, sticky once en is seen low
  logic lost1, lost2, stop_q;

  always_ff @(posedge clk_r or negedge rst_n)
    if (!rst_n) begin
      lost1  <= 1'b0;
      lost2  <= 1'b0;
      stop_q <= 1'b0;
    end else begin
      lost1  <= lost1 | ~en;
      lost2  <= lost1;
      stop_q <= lost2;
    end

  // det synchroniser
  logic det1, det2;

  always_ff @(posedge clk_r or negedge rst_n)
    if (!rst_n) begin
      det1 <= 1'b0;
      det2 <= 1'b0;
    end else begin
      det1 <= det;
      det2 <= det1;
    end

  // consecutive-cycle count; bit 10 is the sticky qualified flag
  logic [10:0] count;

  always_ff @(posedge clk_r or negedge rst_n)
    if (!rst_n) count <= 11'd0;
    else if (!count[10]) count <= det2 ? count + 11'd1 : 11'd0;

  // gate enable: one flop on clk_r rising; falls at the edge where stop rises
  always_ff @(posedge clk_r or negedge rst_n)
    if (!rst_n) clk_en <= 1'b0;
    else clk_en <= count[10] & ~lost2;

  // ready: one flop on clk_r rising, cleared with the others. It rises with clk_en
  // and falls on the edge after lost1 rises (en seen low), one edge before clk_en,
  // or at the clear if clk_r has stopped. en reaches it only through its
  // synchroniser: an output that rose on an edge and fell at once on the
  // asynchronous en gave a 1 ns pulse when en fell just after that edge
  // (design log row 53); this one is never high for less than a clk_r period.
  // lost1 low implies lost2 low, so rdy is high only while clk_en is.
  always_ff @(posedge clk_r or negedge rst_n)
    if (!rst_n) rdy <= 1'b0;
    else rdy <= count[10] & ~lost1;

  assign stop = stop_q;

endmodule
