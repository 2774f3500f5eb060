// Recentring by one UI in two half-UI steps and a hand-back.
module klorx_recentre #(
  parameter int STEP_HOLD = 4,      // WCLK periods each half step is held
  parameter int GUARD     = 8       // comparators still ignored after the hand-back
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,        // loop released and trips served
  input  logic       rail_hi,       // synchronised
  input  logic       rail_lo,
  input  logic [5:0] kick_code,     // K, codes for half a UI
  output logic [1:0] kick_up,
  output logic [1:0] kick_dn,
  output logic [5:0] handback,
  output logic       swap_in,
  output logic       swap_out,
  output logic       busy,
  output logic       done,          // one cycle, after the guard
  output logic       failed,        // a rail was still high after the guard
  output logic       later          // direction of the last recentring
);
  typedef enum logic [2:0] {IDLE, FIRST, SECOND, HANDBACK, GUARDING} step_t;

  step_t      step;
  logic [3:0] timer;
  logic [5:0] code;

  assign busy     = step != IDLE;
  assign handback = step == HANDBACK ? code : kick_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step     <= IDLE;
      timer    <= '0;
      code     <= '0;
      kick_up  <= 2'b00;
      kick_dn  <= 2'b00;
      swap_in  <= 1'b0;
      swap_out <= 1'b0;
      done     <= 1'b0;
      failed   <= 1'b0;
      later    <= 1'b0;
    end else begin
      done   <= 1'b0;
      failed <= 1'b0;
      case (step)
        // RAIL_HI means the data drifted later: kick up and swap at the input.
        // RAIL_LO: kick down and swap at the output.
        IDLE:
          if (enable && !failed && (rail_hi || rail_lo)) begin
            later <= rail_hi;
            if (rail_hi) begin
              kick_up <= 2'b01;
              swap_in <= ~swap_in;
            end else begin
              kick_dn  <= 2'b01;
              swap_out <= ~swap_out;
            end
            timer <= 4'(STEP_HOLD - 1);
            step  <= FIRST;
          end

        FIRST:
          if (timer != 0) timer <= timer - 4'd1;
          else begin
            if (later) begin
              kick_up <= 2'b11;
              swap_in <= ~swap_in;
            end else begin
              kick_dn  <= 2'b11;
              swap_out <= ~swap_out;
            end
            timer <= 4'(STEP_HOLD - 1);
            step  <= SECOND;
          end

        SECOND:
          if (timer != 0) timer <= timer - 4'd1;
          else begin
            code <= kick_code;
            step <= HANDBACK;
          end

        // One code a WCLK period from K down to 0, then both kicks off
        HANDBACK:
          if (code != 0) code <= code - 6'd1;
          else begin
            kick_up <= 2'b00;
            kick_dn <= 2'b00;
            timer   <= 4'(GUARD - 1);
            step    <= GUARDING;
          end

        GUARDING:
          if (timer != 0) timer <= timer - 4'd1;
          else begin
            done   <= 1'b1;
            failed <= rail_hi || rail_lo;
            step   <= IDLE;
          end

        default: step <= IDLE;
      endcase
    end
endmodule
