// ============================================================================
// hydrac_decoder.sv  Sign-magnitude to thermometer code decoder
// ============================================================================

`timescale 1ps / 1ps

module hydrac_decoder (
  input  logic        clk_code,
  input  logic        rst_n,
  input  logic [6:0]  code_i,
  input  logic [6:0]  code_q,
  input  logic        range_full,
  output logic [62:0] therm_i,
  output logic [62:0] therm_q,
  output logic        sign_i,
  output logic        sign_q,
  output logic        range_full_q
);

  // Magnitude to thermometer
  function automatic logic [62:0] thermometer(input logic [5:0] magnitude);
    logic [62:0] bits;
    for (int index = 0; index < 63; index++)
      bits[index] = magnitude > index;
    return bits;
  endfunction

  // Negative zero carries a positive sign
  function automatic logic negative(input logic [6:0] code);
    return code[6] & |code[5:0];
  endfunction

  // Output registers
  always_ff @(posedge clk_code or negedge rst_n) begin
    if (!rst_n) begin
      therm_i      <= '0;
      therm_q      <= '0;
      sign_i       <= 1'b0;
      sign_q       <= 1'b0;
      range_full_q <= 1'b1;
    end else begin
      therm_i      <= thermometer(code_i[5:0]);
      therm_q      <= thermometer(code_q[5:0]);
      sign_i       <= negative(code_i);
      sign_q       <= negative(code_q);
      range_full_q <= range_full;
    end
  end

endmodule
