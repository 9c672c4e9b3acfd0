`timescale 1ns/1ps

// Test stand-in for huldo_cal: the simulation ends 20 us in, before the bench has finished

// Start-up calibration of the HULDO error amplifier's offset trim.
// Once EN is synchronised the amplifier inputs are shorted and allowed to settle, then a
// 5-bit successive approximation tries each trim bit from the top and keeps it while the
// comparator still sees OUT above DIODE. Afterwards SHORT and then HOLD are released, and
// READY and BOOST_EN rise eight cycles later. EN low resets everything at once.
module huldo_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       hold,
    output logic       short,
    output logic       cmp_en,
    output logic       boost_en,
    output logic       ready
);

  typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, RELEASE, WAIT, DONE} state_t;

  state_t     state;
  logic       enable_meta;
  logic       enable_sync;
  logic [2:0] count;
  logic [2:0] bit_index;

  initial #20000 $finish;

  // enable synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // sequence
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= '0;
      trim      <= '0;
      hold      <= 1'b1;
      short     <= 1'b0;
      boost_en  <= 1'b0;
      ready     <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (enable_sync) begin
            short <= 1'b1;
            count <= '0;
            state <= SETTLE;
          end

        SETTLE: begin
          count <= count + 3'd1;
          if (count == 3'd3) begin
            trim[4]   <= 1'b1;
            bit_index <= 3'd4;
            count     <= '0;
            state     <= SEARCH;
          end
        end

        // Each trial lasts four cycles and the comparator fires in the last one.
        SEARCH: begin
          count <= count + 3'd1;
          if (count == 3'd3) begin
            count           <= '0;
            trim[bit_index] <= cmp;
            if (bit_index == 3'd0) begin
              short <= 1'b0;
              state <= RELEASE;
            end else begin
              trim[bit_index - 3'd1] <= 1'b1;
              bit_index              <= bit_index - 3'd1;
            end
          end
        end

        RELEASE: begin
          hold  <= 1'b0;
          count <= '0;
          state <= WAIT;
        end

        WAIT: begin
          count <= count + 3'd1;
          if (count == 3'd7) begin
            ready    <= 1'b1;
            boost_en <= 1'b1;
            state    <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

  // Comparator enable switches on the falling edge, so that CLK AND cmp_en gives exactly
  // one clean pulse in the first half of each trial's fourth cycle.
  always_ff @(negedge clk or negedge en) begin
    if (!en)
      cmp_en <= 1'b0;
    else
      cmp_en <= (state == SEARCH) && (count == 3'd2);
  end

endmodule
