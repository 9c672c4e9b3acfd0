`timescale 1ns/1ps

// Trim over many dies on the behavioural amplifier and comparator (make trim-record). Each die gets
// an input offset from a seeded normal draw and one calibration; the record gives the spread of
// codes and of the residue left at VOUT. Too long for CI, so it runs as a make target.
module huldo_cal_trim_record;

  localparam real    PERIOD_NS   = 500.0;
  localparam real    GAIN        = 200.0;
  localparam real    STEP_V      = 0.5e-3;
  localparam real    NOISE_V     = 1.0e-3;
  localparam real    VOUT_PER_FB = 4.0 / 3.0;
  localparam integer READY_LIMIT = 60;

  // offset sigma at the amplifier input and number of dies, from the command line
  real    sigma_mv = 0.66;
  real    sigma_v;
  integer dies = 10000;
  integer seed = 7;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       hold, short, cmp_en, boost_en, ready;
  wire        strobe = clk & cmp_en;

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

  huldo_cal_analog #(
      .GAIN   (GAIN),
      .STEP_V (STEP_V),
      .NOISE_V(NOISE_V)
  ) model (
      .trim  (trim),
      .short (short),
      .strobe(strobe),
      .cmp   (cmp)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  integer histogram[0:31];
  integer unfinished = 0;
  integer at_ends = 0;
  integer over_step = 0;
  real    worst_residue_v = 0.0;
  real    sum_square_v = 0.0;

  initial begin
    void'($value$plusargs("sigma_mv=%f", sigma_mv));
    void'($value$plusargs("dies=%d", dies));
    void'($value$plusargs("seed=%d", seed));
    sigma_v = sigma_mv * 1.0e-3;
    for (int code = 0; code < 32; code++) histogram[code] = 0;

    repeat (2) @(posedge clk);
    for (int die = 0; die < dies; die++) begin : one_die
      real    offset_v;
      real    residue_v;
      integer waited;
      integer code;

      offset_v = sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
      model.set_offset(offset_v);
      #1 en = 1'b1;
      waited = 0;
      while (ready !== 1'b1 && waited < READY_LIMIT) begin
        @(posedge clk);
        waited = waited + 1;
      end
      if (ready !== 1'b1 || $isunknown(trim)) begin
        unfinished = unfinished + 1;
      end else begin
        code = trim;
        histogram[code] = histogram[code] + 1;
        if (code == 0 || code == 31) at_ends = at_ends + 1;
        residue_v = (offset_v - (code - 16) * STEP_V) * VOUT_PER_FB;
        if (residue_v > STEP_V * VOUT_PER_FB || residue_v < -STEP_V * VOUT_PER_FB) over_step = over_step + 1;
        if ((residue_v < 0 ? -residue_v : residue_v) > worst_residue_v)
          worst_residue_v = residue_v < 0 ? -residue_v : residue_v;
        sum_square_v = sum_square_v + residue_v * residue_v;
      end
      @(negedge clk) en = 1'b0;
      repeat (2) @(posedge clk);
    end

    $display("sigma_mv = %0.3f", sigma_v * 1.0e3);
    $display("dies = %0d", dies);
    $display("unfinished = %0d", unfinished);
    $display("at_code_0_or_31 = %0d", at_ends);
    $display("residue_over_one_step = %0d", over_step);
    $display("worst_residue_vout_mv = %0.3f", worst_residue_v * 1.0e3);
    $display("rms_residue_vout_mv = %0.3f", $sqrt(sum_square_v / (dies - unfinished)) * 1.0e3);
    for (int code = 0; code < 32; code++)
      if (histogram[code] > 0) $display("code %0d: %0d", code, histogram[code]);
    $finish;
  end

endmodule
