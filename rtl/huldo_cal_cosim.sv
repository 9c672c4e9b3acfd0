`timescale 1ns/1ps

// d_cosim wrapper: vector bits map MSB first onto the instance's node lists
module huldo_cal_cosim (
    input  wire [2:0] din,
    output wire [9:0] dout
);

  wire [4:0] trim;
  wire       hold, short, cmp_en, boost_en, ready;

  // Icarus starts every register at X, and EN may sit still from time zero, so the reset would
  // never see a falling edge. EN is therefore forced high and then low over the first two
  // picoseconds before it follows its input.
  logic start;
  logic start_enable;
  wire  enable = start ? start_enable : din[1];

  initial begin
    start        = 1'b1;
    start_enable = 1'b1;
    #1ps start_enable = 1'b0;
    #1ps start = 1'b0;
  end

  huldo_cal calibration (
      .clk     (din[0]),
      .en      (enable),
      .cmp     (din[2]),
      .trim    (trim),
      .hold    (hold),
      .short   (short),
      .cmp_en  (cmp_en),
      .boost_en(boost_en),
      .ready   (ready)
  );

  // HOLD leaves inverted and spice/logic.spice turns it back, so that HOLD is asserted at the DC point,
  // where d_cosim holds every output low
  assign dout = {ready, boost_en, cmp_en, short, ~hold, trim};

endmodule
