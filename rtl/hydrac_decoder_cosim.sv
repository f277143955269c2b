// ============================================================================
// hydrac_decoder_cosim.sv  Decoder packed into buses for d_cosim
// ============================================================================

`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits in one port, and a wider
// port hangs ngspice, so the 129-bit output bus is split into ports of at most
// 32 bits. d_cosim lists the bits of each port MSB first, in port order, so the
// output vector of the instance is bus_out from bit 128 down to bit 0.
module hydrac_decoder_cosim (
  input  logic [16:0] bus_in,
  output logic [31:0] bus_out_4,
  output logic [31:0] bus_out_3,
  output logic [31:0] bus_out_2,
  output logic [31:0] bus_out_1,
  output logic        bus_out_0
);

  logic          clk_code;
  logic          rst_n;
  logic [6:0]    code_i;
  logic [6:0]    code_q;
  logic          range_full;
  logic [62:0]   therm_i;
  logic [62:0]   therm_q;
  logic          sign_i;
  logic          sign_q;
  logic          range_full_q;
  logic [128:0]  bus_out;

  // Input bus
  assign {clk_code, rst_n, code_i, code_q, range_full} = bus_in;

  hydrac_decoder decoder (
    .clk_code     (clk_code),
    .rst_n        (rst_n),
    .code_i       (code_i),
    .code_q       (code_q),
    .range_full   (range_full),
    .therm_i      (therm_i),
    .therm_q      (therm_q),
    .sign_i       (sign_i),
    .sign_q       (sign_q),
    .range_full_q (range_full_q)
  );

  // Output bus
  assign bus_out = {therm_i, therm_q, sign_i, sign_q, range_full_q};
  assign {bus_out_4, bus_out_3, bus_out_2, bus_out_1, bus_out_0} = bus_out;

endmodule
