// Word aligner and PAM4 PRBS7 checker (x^7 + x^6 + 1) on 128-bit words.
module klorx_checker (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [127:0] word,        // raw, time order
  input  logic [5:0]   offset,      // symbols
  input  logic         seek,        // reseed the reference from the next valid word
  output logic [127:0] aligned,
  output logic         seeded,      // the reference was loaded on this word
  output logic [7:0]   errors,      // bit errors of one word, three words late
  output logic         errors_valid
);
  logic [127:0] previous;
  logic [127:0] reference;          // prediction of the word now in aligned
  logic [127:0] mismatch;
  logic         reference_valid;
  logic         mismatch_valid;
  logic         follows;

  // ALIGNER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      aligned  <= '0;
    end else begin
      previous <= word;
      aligned  <= 128'({word, previous} >> {offset, 1'b0});
    end

  // SEED CHECK
  // An all-zero word also obeys the recurrence, so a dead input must not seed.
  always_comb begin
    follows = |aligned;
    for (int i = 7; i < 128; i++)
      if (aligned[i] != (aligned[i - 6] ^ aligned[i - 7])) follows = 1'b0;
  end

  // REFERENCE
  // The period is 127 bits, so the next word is this one moved down by a bit
  // with bit 1 repeated on top.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference       <= '0;
      reference_valid <= 1'b0;
      seeded          <= 1'b0;
      mismatch        <= '0;
      mismatch_valid  <= 1'b0;
    end else begin
      seeded <= 1'b0;
      if (seek && follows) begin
        reference       <= {aligned[1], aligned[127:1]};
        reference_valid <= 1'b1;
        seeded          <= 1'b1;
      end else
        reference <= {reference[1], reference[127:1]};
      mismatch       <= aligned ^ reference;
      mismatch_valid <= reference_valid && !(seek && follows);
    end

  // ERROR COUNT
  function automatic logic [7:0] count128(input logic [127:0] bits);
    logic [7:0] level [128];
    for (int i = 0; i < 128; i++) level[i] = {7'd0, bits[i]};
    for (int width = 64; width >= 1; width = width / 2)
      for (int i = 0; i < width; i++) level[i] = level[2 * i] + level[2 * i + 1];
    return level[0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors       <= '0;
      errors_valid <= 1'b0;
    end else begin
      errors       <= count128(mismatch);
      errors_valid <= mismatch_valid;
    end
endmodule
