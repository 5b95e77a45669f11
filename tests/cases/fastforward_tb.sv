// ----------------------------------------------------------------------------
// tests/cases/fastforward_tb.sv  drives the bench view kobrel_ctrl_fastforward
// ----------------------------------------------------------------------------
// Two enables with DET high throughout: prints the CLKR rising edges counted
// from each reset release (ana_en and bias_ok high) to RDY rising.
`timescale 1ps / 1ps

module fastforward_tb;
  logic clk_r = 1'b0, det = 1'b1, en = 1'b0, bias_ok = 1'b0, ana_en = 1'b0;
  logic clk_en, rdy, stop;
  int edges;

  kobrel_ctrl_fastforward dut (.*);

  always #31250 clk_r = ~clk_r;  // 16 MHz
  always @(posedge clk_r) edges <= edges + 1;

  task automatic enable_until_ready(input int limit);
    @(negedge clk_r);
    edges = 0;
    en = 1'b1;
    ana_en = 1'b1;
    bias_ok = 1'b1;
    fork
      begin
        @(posedge rdy);
        $display("ready after %0d edges", edges);
      end
      begin
        repeat (limit) @(posedge clk_r);
        $display("no ready after %0d edges", limit);
      end
    join_any
    disable fork;
    en = 1'b0;
    ana_en = 1'b0;
    bias_ok = 1'b0;
    repeat (4) @(posedge clk_r);
  endtask

  initial begin
    repeat (4) @(posedge clk_r);
    enable_until_ready(2000);
    enable_until_ready(2000);
    $finish;
  end
endmodule
