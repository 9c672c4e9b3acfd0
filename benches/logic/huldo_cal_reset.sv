`timescale 1ns/1ps

// One calibration logic from an unknown power-up state, watched for unknown outputs once EN has fallen
module huldo_cal_reset_rig #(
    parameter logic   EN_START       = 1'bx,
    parameter real    EN_START_NS    = 0.0,
    parameter real    FALL_NS        = 1130.0,
    parameter real    CLOCK_START_NS = 0.0,
    parameter real    RISE_NS        = 2610.0,
    parameter integer DROP_CYCLES    = 0,
    parameter real    DROP_NS        = 300.0,
    parameter integer RUN_CYCLES     = 45,
    parameter integer SEED           = 1
);

  localparam real    PERIOD_NS = 500.0;
  localparam integer CLOCK_CYCLES = 200;

  logic       clk = 1'bx;
  logic       en = 1'bx;
  logic       cmp = 1'bx;
  logic [4:0] trim;
  logic       hold, short, cmp_en, boost_en, ready;
  wire  [9:0] outputs = {ready, boost_en, cmp_en, short, hold, trim};

  huldo_cal dut (
      .clk     (clk),
      .en      (en),
      .cmp     (cmp),
      .trim    (trim),
      .hold    (hold),
      .short   (short),
      .cmp_en  (cmp_en),
      .boost_en(boost_en),
      .ready   (ready)
  );

  integer     checks = 0;
  logic [9:0] unknown = '0;
  bit         armed = 1'b0;
  bit         done = 1'b0;
  integer     seed = SEED;

  task automatic look();
    checks = checks + 1;
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // clock, unknown until it starts
  initial begin
    #(CLOCK_START_NS);
    clk = 1'b0;
    repeat (2 * CLOCK_CYCLES) #(PERIOD_NS / 2) clk = ~clk;
  end

  // The comparator latch is unknown until its first strobe, so a decision taken without one
  // shows up as an unknown trim bit.
  always @(posedge (clk & cmp_en))
    cmp <= #150 ($dist_uniform(seed, 0, 1) != 0);

  always @(clk)
    if (armed && !done) begin
      #1;
      look();
    end

  always @(en)
    if (armed && !done) begin
      #1;
      look();
    end

  initial begin
    #(EN_START_NS);
    en = EN_START;
    #(FALL_NS - EN_START_NS);
    en = 1'b0;
    armed = 1'b1;
    #1;
    look();

    #(RISE_NS - FALL_NS - 1.0);
    en = 1'b1;
    if (DROP_CYCLES > 0) begin
      repeat (DROP_CYCLES) @(posedge clk);
      #(PERIOD_NS / 5);
      en = 1'b0;
      #(DROP_NS);
      en = 1'b1;
    end
    repeat (RUN_CYCLES) @(posedge clk);
    #2;
    done = 1'b1;
  end

endmodule

module huldo_cal_reset;

  // EN falls with the clock low
  huldo_cal_reset_rig #(.FALL_NS(1130.0), .RISE_NS(2610.0), .SEED(3)) falls_clock_low ();

  // EN high from power-up while the clock runs, then falls with the clock high
  huldo_cal_reset_rig #(.EN_START(1'b1), .EN_START_NS(40.0), .FALL_NS(1870.0), .RISE_NS(3420.0), .SEED(5))
      falls_clock_high ();

  // EN falls before the clock has started
  huldo_cal_reset_rig #(.FALL_NS(700.0), .CLOCK_START_NS(2000.0), .RISE_NS(2900.0), .SEED(7)) clock_late ();

  // EN drops in the middle of the search and rises again
  huldo_cal_reset_rig #(.FALL_NS(1130.0), .RISE_NS(2610.0), .DROP_CYCLES(17), .SEED(11)) restarted ();

  logic [9:0] unknown;
  integer     checks;
  integer     count;

  function automatic string output_name(input integer index);
    case (index)
      5:       return "hold";
      6:       return "short";
      7:       return "cmp_en";
      8:       return "boost_en";
      9:       return "ready";
      default: return $sformatf("trim[%0d]", index);
    endcase
  endfunction

  initial begin
    count = 0;
    while (count < 10000 && !(falls_clock_low.done && falls_clock_high.done && clock_late.done && restarted.done)) begin
      #100;
      count = count + 1;
    end
    if (!(falls_clock_low.done && falls_clock_high.done && clock_late.done && restarted.done)) begin
      $display("reset test stopped before every rig had run");
      $finish;
    end

    unknown = falls_clock_low.unknown | falls_clock_high.unknown | clock_late.unknown | restarted.unknown;
    checks  = falls_clock_low.checks + falls_clock_high.checks + clock_late.checks + restarted.checks;
    for (int i = 0; i < 10; i++)
      if (unknown[i])
        $display("unknown output: %s", output_name(i));
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
