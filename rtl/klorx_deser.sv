// Last 1:2 of the deserialiser, from D312 at CLK312 to a 128-bit word at WCLK.
module klorx_deser (
  input  logic         clk312,
  input  logic         rst_n,       // synchronous to clk312
  input  logic [63:0]  d312,
  output logic         wclk,
  output logic [127:0] word         // bit 0 is the MSB of the earliest symbol
);
  logic         half;
  logic [63:0]  ordered;
  logic [63:0]  first;

  // SLICE BIT ORDER
  // D312[4k+j] is MSB and D312[32+4k+j] LSB of symbol 8j+k: output k of the
  // 1:8, output j of its 1:4.
  always_comb
    for (int j = 0; j < 4; j++)
      for (int k = 0; k < 8; k++) begin
        ordered[2 * (8 * j + k)]     = d312[4 * k + j];
        ordered[2 * (8 * j + k) + 1] = d312[32 + 4 * k + j];
      end

  // WORD CLOCK AND PAIRING
  // The word changes on the edge where WCLK falls, so it is stable half a WCLK
  // period before and after the rising edge that captures it.
  always_ff @(posedge clk312 or negedge rst_n)
    if (!rst_n) begin
      half  <= 1'b0;
      first <= '0;
      word  <= '0;
    end else begin
      half <= ~half;
      if (!half) first <= ordered;
      else       word  <= {ordered, first};
    end

  assign wclk = half;
endmodule
