// ----------------------------------------------------------------------------
// benches/logic/analog_model.sv  behavioural analog, clock gate and sequencer
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module kobrel_analog_model (
    input  logic en,
    input  logic clk_en,
    input  logic stop,
    output logic clk_r,
    output logic det,
    output logic bias_ok,
    output logic ana_en,
    output logic gateq,
    output logic clk
);

  // ---- Timing, set by the bench between runs --------------------------------
  time t_high      = 31250;     // CLKR high phase
  time t_low       = 31250;     // CLKR low phase
  time t_bias      = 1000000;   // ana_en to BIASOK
  time t_start     = 2000000;   // ana_en to the crystal swinging
  int  det_cycles  = 20;        // CLKR cycles from the first swing to DET
  time t_wait      = 1400000;   // minimum off time (WAIT)
  time t_limit     = 4000000;   // EN-low timeout (LIMIT)
  time t_clk_to_q  = 300;       // clk_en flop, which the RTL lacks
  time t_enable    = 3000;      // OFF to ANA_EN buffer
  time t_refill    = 25000;     // LIMIT and WAIT refill after their switch opens

  // ---- Scenario controls ------------------------------------------------------
  logic powered    = 1'b0;      // outputs are X until the supply is up
  logic det_level  = 1'b1;      // comparator input above threshold
  logic hold       = 1'b0;      // crystal held at hold_level (stopped)
  logic hold_level = 1'b0;

  // ---- Sequencer state --------------------------------------------------------
  logic off     = 1'b1;
  logic done    = 1'b1;         // WAIT starts empty at power-up
  logic timeout = 1'b0;
  logic run;
  logic on_q;

  assign run = !(((stop === 1'b1) && (gateq === 1'b0)) || timeout);

  always @(run, en, done)
    if (!run) off = 1'b1;
    else if (en === 1'b1 && done) off = 1'b0;

  assign #(t_enable) on_q = ~off;
  assign ana_en = powered ? on_q : 1'bx;

  // minimum off time: DONE rises t_wait after OFF, falls as WAIT refills
  initial forever begin
    fork
      begin
        if (off) #(t_wait) done = 1'b1;
        else #(t_refill) done = 1'b0;
        @(off);
      end
      @(off);
    join_any
    disable fork;
  end

  // EN-low timeout: TIMEOUT rises t_limit after EN falls, clears after EN rises
  initial forever begin
    fork
      begin
        if (en === 1'b1) #(t_refill) timeout = 1'b0;
        else #(t_limit) timeout = 1'b1;
        @(en);
      end
      @(en);
    join_any
    disable fork;
  end

  // ---- Bias and crystal -------------------------------------------------------
  logic bias_q  = 1'b0;
  logic xtal_on = 1'b0;
  logic det_on  = 1'b0;
  logic clk_raw = 1'b0;

  assign bias_ok = powered ? bias_q : 1'bx;

  // every enable change restarts the bias, the crystal and the detector
  initial forever begin
    fork
      begin
        bias_q  = 1'b0;
        xtal_on = 1'b0;
        det_on  = 1'b0;
        if (on_q === 1'b1)
          fork
            #(t_bias) bias_q = 1'b1;
            begin
              #(t_start) xtal_on = 1'b1;

              // DET arms in the middle of a CLKR high phase, away from the sampling edge
              repeat (det_cycles) @(posedge clk_r);
              #(t_high / 2) det_on = 1'b1;
            end
          join
        @(on_q);
      end
      @(on_q);
    join_any
    disable fork;
  end

  // the crystal runs while enabled; a hold stops it at one level
  initial forever begin
    wait (xtal_on);
    clk_raw = 1'b1;
    #(t_high);
    while (hold && hold_level) @(hold);
    clk_raw = 1'b0;
    #(t_low);
    while (hold && !hold_level) @(hold);
  end

  // the slicer and comparator are held low while disabled
  assign clk_r = powered ? (clk_raw & xtal_on & bias_q & on_q) : 1'bx;
  assign det   = powered ? (det_level & det_on & on_q) : 1'bx;

  // ---- Clock gate -----------------------------------------------------------------
  logic clk_en_late;

  assign #(t_clk_to_q) clk_en_late = clk_en;

  always @(off, clk_r, clk_en_late)
    if (off) gateq = 1'b0;
    else if (clk_r === 1'b0) gateq = clk_en_late;

  assign clk = clk_r & gateq;

endmodule
