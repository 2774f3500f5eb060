// Level-histogram plateau search of one slicer's threshold DAC.
module klorx_plateau #(
  parameter int SETTLE = 4          // WCLK periods from a code change to its first whole word
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               track,       // 0 sweeps every code, 1 follows the edges given
  input  logic               hold,        // a recentring is running
  input  logic               exact,       // one PRBS7 period counted, no margin
  input  logic               stop,
  input  logic [1:0]         select,      // 0 low, 1 middle, 2 high slicer
  input  logic signed [8:0]  limit_low,
  input  logic signed [8:0]  limit_high,
  input  logic signed [8:0]  lower_in,
  input  logic signed [8:0]  upper_in,
  input  logic [127:0]       word,
  output logic signed [7:0]  code,
  output logic               busy,
  output logic               done,
  output logic signed [8:0]  lower,
  output logic signed [8:0]  upper        // upper < lower when no plateau was found
);
  typedef enum logic [3:0] {
    IDLE, SWEEP, SWEEP_END, LOW_FIRST, LOW_DOWN, LOW_UP, HIGH_FIRST, HIGH_UP, HIGH_DOWN
  } walk_t;

  walk_t             walk;
  logic signed [8:0] position;
  logic [2:0]        settle;
  logic [1:0]        stage;           // words counted at this code
  logic [7:0]        count;
  logic [63:0]       above;
  logic [6:0]        ones;            // one word late
  logic              last_above;      // symbol 63 of that word
  logic              measured;
  logic              in_band;
  logic [7:0]        band_low, band_high;
  logic signed [8:0] run_start, best_start;
  logic [8:0]        run_length, best_length;
  logic signed [8:0] high_start;
  logic              was_busy;

  assign code = position[7:0];
  assign high_start = upper_in > limit_high ? limit_high : upper_in < limit_low ? limit_low : upper_in;
  assign busy = walk != IDLE;

  // ONES PER WORD
  // Gray bits give t1 = MSB | LSB, t2 = MSB and t3 = MSB & !LSB while the
  // thresholds stay in order. The sum is a tree and is registered, because a
  // chain of 64 adders does not fit a WCLK period.
  function automatic logic [6:0] count64(input logic [63:0] bits);
    logic [6:0] level [64];
    for (int i = 0; i < 64; i++) level[i] = {6'd0, bits[i]};
    for (int width = 32; width >= 1; width = width / 2)
      for (int i = 0; i < width; i++) level[i] = level[2 * i] + level[2 * i + 1];
    return level[0];
  endfunction

  always_comb
    for (int s = 0; s < 64; s++)
      case (select)
        2'd0:    above[s] = word[2 * s] | word[2 * s + 1];
        2'd1:    above[s] = word[2 * s];
        default: above[s] = word[2 * s] & ~word[2 * s + 1];
      endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ones       <= '0;
      last_above <= 1'b0;
    end else begin
      ones       <= count64(above);
      last_above <= above[63];
    end

  // PLATEAU BANDS
  // Any 128 symbols of PRBS7 hold 96 or 97 symbols above -3, 64 or 65 above 0
  // and 32 or 33 at +3. Two counts of margin either side. An exact count drops
  // the last symbol, so its 127 symbols hold exactly 96, 64 and 32 and a single
  // wrong decision leaves the band.
  always_comb
    case (select)
      2'd0:    begin band_low = exact ? 8'd96 : 8'd94; band_high = exact ? 8'd96 : 8'd99; end
      2'd1:    begin band_low = exact ? 8'd64 : 8'd62; band_high = exact ? 8'd64 : 8'd67; end
      default: begin band_low = exact ? 8'd32 : 8'd30; band_high = exact ? 8'd32 : 8'd35; end
    endcase

  assign in_band = count >= band_low && count <= band_high;

  // MEASUREMENT
  // measured is high for one cycle with count holding the ones of two
  // consecutive words at the present code.
  assign measured = busy && !hold && settle == 0 && stage == 2'd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settle <= 3'(SETTLE);
      stage  <= '0;
      count  <= '0;
    end else if (!busy || hold || measured) begin
      settle <= 3'(SETTLE);
      stage  <= '0;
    end else if (settle != 0)
      settle <= settle - 3'd1;
    else if (stage == 2'd0) begin
      count <= {1'b0, ones};
      stage <= 2'd1;
    end else begin
      count <= count + {1'b0, ones} - {7'd0, exact & last_above};
      stage <= 2'd2;
    end

  // WALK OVER CODES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      walk        <= IDLE;
      position    <= '0;
      lower       <= '0;
      upper       <= -9'sd1;
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
    end else if (stop)
      walk <= IDLE;
    else
      case (walk)
        IDLE:
          if (start) begin
            run_length  <= '0;
            best_length <= '0;
            if (!track) begin
              position <= limit_low;
              walk     <= SWEEP;
            end else begin
              position <= lower_in < limit_low ? limit_low : lower_in > limit_high ? limit_high : lower_in;
              walk     <= LOW_FIRST;
            end
          end

        SWEEP:
          if (measured) begin
            if (in_band) begin
              if (run_length == 0) run_start <= position;
              run_length <= run_length + 9'd1;
              if (run_length + 9'd1 > best_length) begin
                best_length <= run_length + 9'd1;
                best_start  <= run_length == 0 ? position : run_start;
              end
            end else
              run_length <= '0;
            if (position >= limit_high) walk <= SWEEP_END;
            else position <= position + 9'sd1;
          end

        SWEEP_END: begin
          lower <= best_start;
          upper <= 9'(10'(best_start) + 10'(best_length) - 10'd1);
          walk  <= IDLE;
        end

        LOW_FIRST:
          if (measured) begin
            if (in_band)
              if (position <= limit_low) begin
                lower    <= position;
                position <= high_start;
                walk     <= HIGH_FIRST;
              end else begin
                position <= position - 9'sd1;
                walk     <= LOW_DOWN;
              end
            else if (position >= upper_in || position >= limit_high) begin
              lower    <= position + 9'sd1;
              position <= high_start;
              walk     <= HIGH_FIRST;
            end else begin
              position <= position + 9'sd1;
              walk     <= LOW_UP;
            end
          end

        LOW_DOWN:
          if (measured) begin
            if (!in_band) begin
              lower    <= position + 9'sd1;
              position <= high_start;
              walk     <= HIGH_FIRST;
            end else if (position <= limit_low) begin
              lower    <= position;
              position <= high_start;
              walk     <= HIGH_FIRST;
            end else
              position <= position - 9'sd1;
          end

        LOW_UP:
          if (measured) begin
            if (in_band) begin
              lower    <= position;
              position <= high_start;
              walk     <= HIGH_FIRST;
            end else if (position >= upper_in || position >= limit_high) begin
              lower    <= position + 9'sd1;
              position <= high_start;
              walk     <= HIGH_FIRST;
            end else
              position <= position + 9'sd1;
          end

        HIGH_FIRST:
          if (measured) begin
            if (in_band)
              if (position >= limit_high) begin
                upper <= position;
                walk  <= IDLE;
              end else begin
                position <= position + 9'sd1;
                walk     <= HIGH_UP;
              end
            else if (position <= lower) begin
              upper <= lower - 9'sd1;
              walk  <= IDLE;
            end else begin
              position <= position - 9'sd1;
              walk     <= HIGH_DOWN;
            end
          end

        HIGH_UP:
          if (measured) begin
            if (!in_band) begin
              upper <= position - 9'sd1;
              walk  <= IDLE;
            end else if (position >= limit_high) begin
              upper <= position;
              walk  <= IDLE;
            end else
              position <= position + 9'sd1;
          end

        HIGH_DOWN:
          if (measured) begin
            if (in_band) begin
              upper <= position;
              walk  <= IDLE;
            end else if (position <= lower) begin
              upper <= lower - 9'sd1;
              walk  <= IDLE;
            end else
              position <= position - 9'sd1;
          end

        default: walk <= IDLE;
      endcase

  // DONE PULSE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) was_busy <= 1'b0;
    else        was_busy <= busy;

  assign done = was_busy && !busy;
endmodule
