// ----------------------------------------------------------------------------
// benches/ctrl_fastforward.sv  bench view of kobrel_ctrl: first count shortened
// ----------------------------------------------------------------------------
// The whole-macro transients (top, enable) need the first qualification of a
// run only as the edge at which the clock is released; counting all 1,024
// cycles of it costs 64 us of transistor-level simulation at every corner.
// This wrapper, used only by those benches (never part of the macro), waits
// until the counter has counted SEEN cycles of the real DET through its
// synchroniser, then moves the count to START at a falling CLKR edge, so that
// the last 1024 - START cycles and the qualifying edge run on the real logic.
// It acts once a simulation: the count after EN falls and rises again runs
// whole. The full count from reset is run by make wakeup and the logic bench.
`timescale 1ps / 1ps

module kobrel_ctrl_fastforward (
    input  logic clk_r,
    input  logic det,
    input  logic en,
    input  logic bias_ok,
    input  logic ana_en,
    output logic clk_en,
    output logic rdy,
    output logic stop
);

  localparam logic [10:0] SEEN  = 11'd16;   // cycles of the real count first
  localparam logic [10:0] START = 11'd960;  // 64 cycles, 4 us, before qualification

  kobrel_ctrl dut (
      .clk_r(clk_r), .det(det), .en(en), .bias_ok(bias_ok), .ana_en(ana_en),
      .clk_en(clk_en), .rdy(rdy), .stop(stop)
  );

  initial begin
    wait (dut.count == SEEN);
    @(negedge clk_r);
    force dut.count = START;
    #1 release dut.count;
    $display("ctrl_fastforward: count moved from %0d to %0d at %0t ps", SEEN, START, $time);
  end

endmodule
