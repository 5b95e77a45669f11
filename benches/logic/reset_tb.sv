// ----------------------------------------------------------------------------
// benches/logic/reset_tb.sv  unknown outputs of kobrel_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

// One power-up: the inputs leave X at 1 ns with ana_en and bias_ok as given,
// both are high from 2 us, CLKR runs from 3 us with DET high, EN falls at 80 us.
module reset_case #(
    parameter logic ANA_EN_FIRST  = 1'b0,
    parameter logic BIAS_OK_FIRST = 1'b0
) (
    output int unknown
);

  localparam time HALF = 31250;

  logic clk_r = 1'bx, det = 1'bx, en = 1'bx, bias_ok = 1'bx, ana_en = 1'bx;
  logic clk_en, rdy, stop;
  logic [2:0] seen = '0;   // clk_en, rdy, stop ever unknown after the reset
  logic checking = 1'b0;

  kobrel_ctrl dut (
      .clk_r(clk_r), .det(det), .en(en), .bias_ok(bias_ok), .ana_en(ana_en),
      .clk_en(clk_en), .rdy(rdy), .stop(stop)
  );

  assign unknown = seen[0] + seen[1] + seen[2];

  task automatic sample;
    if (checking) seen = seen | {$isunknown(stop), $isunknown(rdy), $isunknown(clk_en)};
  endtask

  always @(clk_en, rdy, stop) sample;

  initial begin
    #1000;
    clk_r   = 1'b0;
    det     = 1'b0;
    en      = 1'b1;
    ana_en  = ANA_EN_FIRST;
    bias_ok = BIAS_OK_FIRST;
    #1000;
    checking = 1'b1;
    sample;

    #1_998_000;
    ana_en  = 1'b1;
    bias_ok = 1'b1;
    #1_000_000;
    det = 1'b1;
    repeat (1250) begin
      #HALF clk_r = 1'b1;
      sample;
      #HALF clk_r = 1'b0;
      sample;
    end
    en = 1'b0;
    repeat (4) begin
      #HALF clk_r = 1'b1;
      sample;
      #HALF clk_r = 1'b0;
      sample;
    end
    ana_en = 1'b0;
    #1000 sample;
  end

endmodule

module reset_tb;

  int unknown[3];

  // both low, bias_ok alone low, ana_en alone low
  reset_case #(.ANA_EN_FIRST(1'b0), .BIAS_OK_FIRST(1'b0)) both_low (.unknown(unknown[0]));
  reset_case #(.ANA_EN_FIRST(1'b1), .BIAS_OK_FIRST(1'b0)) bias_low (.unknown(unknown[1]));
  reset_case #(.ANA_EN_FIRST(1'b0), .BIAS_OK_FIRST(1'b1)) enable_low (.unknown(unknown[2]));

  initial begin
    #90_000_000;
    $display("reset_tb: both low %0d, bias_ok low %0d, ana_en low %0d unknown outputs",
             unknown[0], unknown[1], unknown[2]);
    $display("unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2]);
    $finish(0);
  end

endmodule
