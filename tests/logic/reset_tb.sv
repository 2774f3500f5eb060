`timescale 1ps/1ps

module reset_tb;
  localparam int OUTPUTS = 1 + 128 + 16 + 5 + 8 + 8 + 8 + 5 + 1 + 1 + 2 + 2 + 6 + 1 + 1;
  localparam int PERIODS = 4000;           // CLK312 periods after the release

  logic         clk312 = 1'b0;
  logic         rst_n = 1'b1;
  logic [63:0]  d312 = 'x;
  logic [5:0]   reg_addr = 'x;
  logic [15:0]  reg_wdata = 'x;
  logic         reg_we = 1'bx;
  logic         term_cmp = 1'bx, rail_hi = 1'bx, rail_lo = 1'bx, phase_smp = 1'bx;

  logic         wclk, cp_rst, cp_hold, swap_in, swap_out;
  logic [127:0] word;
  logic [15:0]  reg_rdata;
  logic [4:0]   term_trim, pd_trim;
  logic [7:0]   thr_lo, thr_mid, thr_hi;
  logic [1:0]   kick_up, kick_dn;
  logic [5:0]   handback;

  logic [OUTPUTS-1:0] outputs, unknown;
  int checks;

  klorx_logic dut (.*);

  assign outputs = {wclk, word, reg_rdata, term_trim, thr_lo, thr_mid, thr_hi, pd_trim, cp_rst, cp_hold,
                    kick_up, kick_dn, handback, swap_in, swap_out};

  // Inputs stay unknown through reset, so no output may depend on them there.
  task automatic check();
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    checks++;
  endtask

  initial begin
    unknown = '0;
    checks  = 0;

    // RESET WITH NO CLOCK
    #1000 rst_n = 1'b0;
    #500 check();

    // RESET WITH THE CLOCK RUNNING
    fork
      forever #1600 clk312 = ~clk312;
    join_none
    repeat (16) @(negedge clk312) check();

    // RELEASE WITH KNOWN INPUTS
    @(negedge clk312);
    d312 = '0;
    {term_cmp, rail_hi, rail_lo, phase_smp} = '0;
    {reg_addr, reg_wdata, reg_we} = '0;
    rst_n = 1'b1;

    repeat (PERIODS) @(negedge clk312) begin
      check();
      d312 = {$urandom, $urandom};
      {term_cmp, rail_hi, rail_lo, phase_smp} = 4'($urandom);
      reg_addr = 6'($urandom % 16);
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end
endmodule
