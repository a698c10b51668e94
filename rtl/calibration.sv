`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       buck_en,
    output logic [4:0] trim,
    output logic       cal,
    output logic       sw_en,
    output logic       ready
);

  localparam logic [4:0] MID_SCALE = 5'd16;
  localparam int SETTLE_CYCLES = 3;

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    LATCH,
    DONE
  } state_t;

  // enable synchroniser, cleared at once by en low
  logic en_meta, run;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      run     <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run     <= en_meta;
    end
  end

  // comparator sampling
  // cmp is taken on the falling edge and again on the rising edge, so a trial
  // applied on one rising edge is decided on the second rising edge after it.
  logic cmp_fall, cmp_sync;

  always_ff @(negedge clk or negedge run) begin
    if (!run) cmp_fall <= 1'b0;
    else cmp_fall <= cmp;
  end

  always_ff @(posedge clk or negedge run) begin
    if (!run) cmp_sync <= 1'b0;
    else cmp_sync <= cmp_fall;
  end

  // search
  state_t state;
  logic [1:0] settle_count;
  logic [2:0] bit_index;
  logic sampled;
  logic [4:0] code;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state        <= SETTLE;
      settle_count <= '0;
      bit_index    <= 3'd4;
      sampled      <= 1'b0;
      code         <= MID_SCALE;
    end else begin
      case (state)
        SETTLE: begin
          if (settle_count == 2'(SETTLE_CYCLES - 1)) state <= SEARCH;
          settle_count <= settle_count + 2'd1;
        end

        SEARCH: begin
          sampled <= !sampled;
          if (sampled) begin
            // cmp high: the trial code pushes the trip point too low, drop its bit
            if (cmp_sync) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) state <= LATCH;
            else begin
              code[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        LATCH:   state <= DONE;
        default: state <= DONE;
      endcase
    end
  end

  // outputs
  // trim comes straight from the code register, so a trial reaches the DAC on
  // the edge that sets it; an extra stage here would decide on the old trial.
  assign trim = code;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      cal   <= 1'b1;
      ready <= 1'b0;
      sw_en <= 1'b0;
    end else begin
      cal   <= !(state == LATCH || state == DONE);
      ready <= (state == LATCH || state == DONE);
      sw_en <= buck_en && (state == LATCH || state == DONE);
    end
  end

endmodule
