// Training logic of the klorx slice: last 1:2, checker, sequencer and registers.
module klorx_logic (
  input  logic         clk312,
  input  logic         rst_n,
  input  logic [63:0]  d312,
  output logic         wclk,
  output logic [127:0] word,

  // REGISTER BUS
  input  logic [5:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,

  // FROM THE ANALOG SIDE, ASYNCHRONOUS
  input  logic         term_cmp,
  input  logic         rail_hi,
  input  logic         rail_lo,
  input  logic         phase_smp,

  // TO THE ANALOG SIDE
  output logic [4:0]   term_trim,
  output logic [7:0]   thr_lo,
  output logic [7:0]   thr_mid,
  output logic [7:0]   thr_hi,
  output logic [4:0]   pd_trim,
  output logic         cp_rst,
  output logic         cp_hold,
  output logic [1:0]   kick_up,
  output logic [1:0]   kick_dn,
  output logic [5:0]   handback,
  output logic         swap_in,
  output logic         swap_out
);
  logic         rst312_n, rstw_n;
  logic [127:0] raw;
  logic [127:0] word312;
  logic         term_cmp_s, rail_hi_s, rail_lo_s, phase_smp_s;

  logic         prbs_mode, restart, term_override, kick_override, thr_override, pd_override;
  logic [4:0]   term_value, pd_value;
  logic [5:0]   kick_value, kick_code, offset;
  logic [7:0]   thr_lo_value, thr_mid_value, thr_hi_value, min_opening, width, errors;
  logic [3:0]   phase, error_code;
  logic         done, failed, aligned, recentring, seek, seeded, errors_valid;
  logic         recentred_later, recentred_earlier, realigned, counting;

  // CLOCKS AND RESETS
  klorx_reset reset312 (.clk(clk312), .rst_n, .rst_sync_n(rst312_n));
  klorx_deser deser (.clk312, .rst_n(rst312_n), .d312, .wclk, .word(word312));
  klorx_reset resetw (.clk(wclk), .rst_n, .rst_sync_n(rstw_n));

  always_ff @(posedge wclk or negedge rstw_n)
    if (!rstw_n) raw <= '0;
    else         raw <= word312;

  // SYNCHRONISERS
  klorx_sync sync_term  (.clk(wclk), .rst_n(rstw_n), .d(term_cmp),  .q(term_cmp_s));
  klorx_sync sync_hi    (.clk(wclk), .rst_n(rstw_n), .d(rail_hi),   .q(rail_hi_s));
  klorx_sync sync_lo    (.clk(wclk), .rst_n(rstw_n), .d(rail_lo),   .q(rail_lo_s));
  klorx_sync sync_phase (.clk(wclk), .rst_n(rstw_n), .d(phase_smp), .q(phase_smp_s));

  // CHECKER
  klorx_checker prbs (
    .clk(wclk), .rst_n(rstw_n), .word(raw), .offset, .seek, .aligned(word), .seeded,
    .errors, .errors_valid
  );

  // SEQUENCER
  klorx_sequencer sequencer (
    .clk(wclk), .rst_n(rstw_n), .restart, .prbs_mode, .term_override, .kick_override,
    .thr_override, .pd_override, .term_value, .kick_value, .thr_lo_value, .thr_mid_value,
    .thr_hi_value, .pd_value, .min_opening, .term_cmp(term_cmp_s), .rail_hi(rail_hi_s),
    .rail_lo(rail_lo_s), .phase_smp(phase_smp_s), .word(raw), .offset, .seek, .seeded, .errors,
    .errors_valid, .term_trim, .thr_lo, .thr_mid, .thr_hi, .pd_trim, .cp_rst, .cp_hold, .kick_up,
    .kick_dn, .handback, .swap_in, .swap_out, .phase, .done, .failed, .error_code, .aligned,
    .recentring, .kick_code, .width, .recentred_later, .recentred_earlier, .realigned, .counting
  );

  // REGISTERS
  klorx_regs regs (
    .clk(wclk), .rst_n(rstw_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .prbs_mode, .restart,
    .term_override, .kick_override, .thr_override, .pd_override, .term_value, .kick_value,
    .thr_lo_value, .thr_mid_value, .thr_hi_value, .pd_value, .min_opening, .phase, .done, .failed,
    .error_code, .aligned, .recentring, .term_trim, .thr_lo, .thr_mid, .thr_hi, .pd_trim, .kick_code,
    .width, .offset, .counting, .errors, .recentred_later, .recentred_earlier, .realigned
  );
endmodule
