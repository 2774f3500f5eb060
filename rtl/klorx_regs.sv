// Register block on the WCLK register bus.
module klorx_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // SETTINGS
  output logic        prbs_mode,
  output logic        restart,
  output logic        term_override,
  output logic        kick_override,
  output logic        thr_override,
  output logic        pd_override,
  output logic [4:0]  term_value,
  output logic [5:0]  kick_value,
  output logic [7:0]  thr_lo_value,
  output logic [7:0]  thr_mid_value,
  output logic [7:0]  thr_hi_value,
  output logic [4:0]  pd_value,
  output logic [7:0]  min_opening,

  // STATUS AND CODES IN USE
  input  logic [3:0]  phase,
  input  logic        done,
  input  logic        failed,
  input  logic [3:0]  error_code,
  input  logic        aligned,
  input  logic        recentring,
  input  logic [4:0]  term_trim,
  input  logic [7:0]  thr_lo,
  input  logic [7:0]  thr_mid,
  input  logic [7:0]  thr_hi,
  input  logic [4:0]  pd_trim,
  input  logic [5:0]  kick_code,
  input  logic [7:0]  width,
  input  logic [5:0]  offset,

  // EVENTS
  input  logic        counting,
  input  logic [7:0]  errors,
  input  logic        recentred_later,
  input  logic        recentred_earlier,
  input  logic        realigned
);
  // ADDRESSES
  localparam logic [5:0] A_CTRL = 6'h00, A_STATUS = 6'h01, A_ERROR = 6'h02, A_TERM = 6'h03,
                         A_THR_LO = 6'h04, A_THR_MID = 6'h05, A_THR_HI = 6'h06, A_PD = 6'h07,
                         A_KICK = 6'h08, A_MIN_OPENING = 6'h09, A_ERRORS = 6'h0A,
                         A_RECENTRE = 6'h0B, A_ALIGN = 6'h0C, A_CYCLES = 6'h0D, A_WIDTH = 6'h0E;

  logic [15:0] error_count;
  logic [7:0]  later_count, earlier_count, realign_count;
  logic [15:0] cycles;

  function automatic logic [7:0] bump(input logic [7:0] value);
    return value == 8'hFF ? value : value + 8'd1;
  endfunction

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs_mode     <= 1'b1;
      restart       <= 1'b0;
      term_override <= 1'b0;
      kick_override <= 1'b0;
      thr_override  <= 1'b0;
      pd_override   <= 1'b0;
      term_value    <= '0;
      kick_value    <= '0;
      thr_lo_value  <= '0;
      thr_mid_value <= '0;
      thr_hi_value  <= '0;
      pd_value      <= '0;
      min_opening   <= 8'd16;
    end else begin
      restart <= 1'b0;
      if (reg_we)
        case (reg_addr)
          A_CTRL: begin
            prbs_mode     <= reg_wdata[0];
            restart       <= reg_wdata[1];
            term_override <= reg_wdata[2];
            kick_override <= reg_wdata[3];
            thr_override  <= reg_wdata[4];
            pd_override   <= reg_wdata[5];
          end
          A_TERM:        term_value    <= reg_wdata[4:0];
          A_THR_LO:      thr_lo_value  <= reg_wdata[7:0];
          A_THR_MID:     thr_mid_value <= reg_wdata[7:0];
          A_THR_HI:      thr_hi_value  <= reg_wdata[7:0];
          A_PD:          pd_value      <= reg_wdata[4:0];
          A_KICK:        kick_value    <= reg_wdata[5:0];
          A_MIN_OPENING: min_opening   <= reg_wdata[7:0];
          default: ;
        endcase
    end

  // COUNTERS
  // Every counter saturates. A write to its address clears it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_count   <= '0;
      later_count   <= '0;
      earlier_count <= '0;
      realign_count <= '0;
      cycles        <= '0;
    end else begin
      if (reg_we && reg_addr == A_ERRORS) error_count <= '0;
      else if (counting)
        error_count <= 17'(error_count) + 17'(errors) > 17'hFFFF ? 16'hFFFF : error_count + 16'(errors);

      if (reg_we && reg_addr == A_RECENTRE) begin
        later_count   <= '0;
        earlier_count <= '0;
      end else begin
        if (recentred_later)   later_count   <= bump(later_count);
        if (recentred_earlier) earlier_count <= bump(earlier_count);
      end

      if (reg_we && reg_addr == A_ALIGN) realign_count <= '0;
      else if (realigned) realign_count <= bump(realign_count);

      if (restart) cycles <= '0;
      else if (!done && !failed && cycles != 16'hFFFF) cycles <= cycles + 16'd1;
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        A_CTRL:        reg_rdata <= {10'd0, pd_override, thr_override, kick_override, term_override,
                                     1'b0, prbs_mode};
        A_STATUS:      reg_rdata <= {8'd0, recentring, aligned, failed, done, phase};
        A_ERROR:       reg_rdata <= {12'd0, error_code};
        A_TERM:        reg_rdata <= {11'd0, term_trim};
        A_THR_LO:      reg_rdata <= {{8{thr_lo[7]}}, thr_lo};
        A_THR_MID:     reg_rdata <= {{8{thr_mid[7]}}, thr_mid};
        A_THR_HI:      reg_rdata <= {{8{thr_hi[7]}}, thr_hi};
        A_PD:          reg_rdata <= {{11{pd_trim[4]}}, pd_trim};
        A_KICK:        reg_rdata <= {10'd0, kick_code};
        A_MIN_OPENING: reg_rdata <= {8'd0, min_opening};
        A_ERRORS:      reg_rdata <= error_count;
        A_RECENTRE:    reg_rdata <= {earlier_count, later_count};
        A_ALIGN:       reg_rdata <= {realign_count, 2'd0, offset};
        A_CYCLES:      reg_rdata <= cycles;
        A_WIDTH:       reg_rdata <= {8'd0, width};
        default:       reg_rdata <= '0;
      endcase
endmodule
