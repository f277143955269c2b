// ============================================================================
// hydrac_model.sv  Real-number model of the carrier phasor
// ============================================================================

`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// Code decode
// ----------------------------------------------------------------------------
package hydrac_model_pkg;

  localparam int CELLS = 63;

  function automatic logic [5:0] magnitude(input logic [6:0] code);
    return code[5:0];
  endfunction

  // Negative zero is zero, so it carries a positive sign
  function automatic logic negative(input logic [6:0] code);
    return code[6] & |code[5:0];
  endfunction

  function automatic logic [CELLS-1:0] thermometer(input logic [5:0] magnitude);
    return (CELLS'(1) << magnitude) - CELLS'(1);
  endfunction

endpackage

// ----------------------------------------------------------------------------
// Carrier phasor against code
// ----------------------------------------------------------------------------
// P     = L + C(|P_lin|) P_lin
// P_lin = R ( s_I A_I T_I(|I|) exp(j theta)
//           + s_Q A_Q T_Q(|Q|) exp(j (theta + 90 deg + phi)) )
//
//   T_I, T_Q   complex transfer of each array over magnitudes 0 to 63, 1 at 63
//   A_I, A_Q   carrier amplitude of each path at magnitude 63 (V at the balun output)
//   theta      carrier phase of the I path
//   phi        quadrature error of the Q path
//   R          low range over full range, in gain and phase, 1 in full range
//   C          drain compression, 1 up to the knee, then
//              gain g1 x + g2 x^2 dB and phase p1 x + p2 x^2 deg, x = |P_lin| / knee - 1
//   L          carrier at code (0,0)
//   s          -1 for a negative code
//
// The table file holds one value a line as "name index value", written by
// python3 -m hydrac.model from block runs at one corner. C refuses an
// amplitude past its limit, which the fit sets 10 % past the largest
// amplitude it holds.
module hydrac_model #(
  parameter string TABLE = "model_table.txt"
) (
  input  logic [6:0] code_i,
  input  logic [6:0] code_q,
  input  logic       range_full,
  output real        carrier_re,
  output real        carrier_im,
  output real        power_dbm
);

  import hydrac_model_pkg::*;

  localparam real PI       = 3.14159265358979;
  localparam real LOAD_OHM = 50.0;
  localparam int  TERMS    = 2;

  // two complex tables of 64, ten scalars and two compression polynomials
  localparam int  ENTRIES  = 4 * (CELLS + 1) + 10 + 2 * TERMS;

  real transfer_i_re [0:CELLS], transfer_i_im [0:CELLS];
  real transfer_q_re [0:CELLS], transfer_q_im [0:CELLS];
  real amplitude_i, amplitude_q;
  real phase_i_deg, quadrature_error_deg;
  real range_ratio, range_phase_deg;
  real leakage_re, leakage_im;
  real compression_knee, compression_limit;
  real compression_gain_db [1:TERMS], compression_phase_deg [1:TERMS];
  logic loaded = 1'b0;

  // Table
  initial begin
    integer file, fields, index, entries;
    string  name;
    real    value;

    entries = 0;
    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "hydrac_model: cannot open %s", TABLE);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %f\n", name, index, value);
      if (fields != 3) $fatal(1, "hydrac_model: unreadable line in %s", TABLE);
      if      (name == "transfer_i_re")         transfer_i_re[index]         = value;
      else if (name == "transfer_i_im")         transfer_i_im[index]         = value;
      else if (name == "transfer_q_re")         transfer_q_re[index]         = value;
      else if (name == "transfer_q_im")         transfer_q_im[index]         = value;
      else if (name == "amplitude_i")           amplitude_i                  = value;
      else if (name == "amplitude_q")           amplitude_q                  = value;
      else if (name == "phase_i_deg")           phase_i_deg                  = value;
      else if (name == "quadrature_error_deg")  quadrature_error_deg         = value;
      else if (name == "range_ratio")           range_ratio                  = value;
      else if (name == "range_phase_deg")       range_phase_deg              = value;
      else if (name == "leakage_re")            leakage_re                   = value;
      else if (name == "leakage_im")            leakage_im                   = value;
      else if (name == "compression_knee")      compression_knee             = value;
      else if (name == "compression_limit")     compression_limit            = value;
      else if (name == "compression_gain_db")   compression_gain_db[index]   = value;
      else if (name == "compression_phase_deg") compression_phase_deg[index] = value;
      else $fatal(1, "hydrac_model: unknown entry %s in %s", name, TABLE);
      entries++;
    end
    $fclose(file);

    if (entries != ENTRIES)
      $fatal(1, "hydrac_model: %s holds %0d entries, not %0d", TABLE, entries, ENTRIES);
    if (!(compression_knee > 0.0))
      $fatal(1, "hydrac_model: compression knee %g in %s is not above zero", compression_knee, TABLE);
    loaded = 1'b1;
  end

  // Phasor sum, once the table is in
  always @(code_i, code_q, range_full, loaded) begin
    real sign_i, sign_q, scale, scale_deg, theta, theta_q, in_phase_re, in_phase_im, quadrature_re, quadrature_im;
    real linear_re, linear_im, amplitude, excess, gain_db, turn_deg, gain, turn;
    int  power;

    sign_i    = negative(code_i) ? -1.0 : 1.0;
    sign_q    = negative(code_q) ? -1.0 : 1.0;
    scale     = range_full ? 1.0 : range_ratio;
    scale_deg = range_full ? 0.0 : range_phase_deg;
    theta     = (phase_i_deg + scale_deg) * PI / 180.0;
    theta_q   = (phase_i_deg + scale_deg + 90.0 + quadrature_error_deg) * PI / 180.0;

    // s A T(|code|), each path
    in_phase_re   = sign_i * amplitude_i * transfer_i_re[magnitude(code_i)];
    in_phase_im   = sign_i * amplitude_i * transfer_i_im[magnitude(code_i)];
    quadrature_re = sign_q * amplitude_q * transfer_q_re[magnitude(code_q)];
    quadrature_im = sign_q * amplitude_q * transfer_q_im[magnitude(code_q)];

    // P_lin
    linear_re = scale * (in_phase_re * $cos(theta) - in_phase_im * $sin(theta)
                       + quadrature_re * $cos(theta_q) - quadrature_im * $sin(theta_q));
    linear_im = scale * (in_phase_re * $sin(theta) + in_phase_im * $cos(theta)
                       + quadrature_re * $sin(theta_q) + quadrature_im * $cos(theta_q));

    // C(|P_lin|)
    amplitude = $sqrt(linear_re ** 2 + linear_im ** 2);
    if (loaded && amplitude > compression_limit)
      $fatal(1, "hydrac_model: magnitudes (%0d,%0d) reach %g V, past the compression fit's limit of %g V",
             magnitude(code_i), magnitude(code_q), amplitude, compression_limit);
    excess   = amplitude > compression_knee ? amplitude / compression_knee - 1.0 : 0.0;
    gain_db  = 0.0;
    turn_deg = 0.0;
    for (power = 1; power <= TERMS; power++) begin
      gain_db  += compression_gain_db[power] * excess ** power;
      turn_deg += compression_phase_deg[power] * excess ** power;
    end
    gain = 10.0 ** (gain_db / 20.0);
    turn = turn_deg * PI / 180.0;

    // P = L + C P_lin
    carrier_re = leakage_re + gain * (linear_re * $cos(turn) - linear_im * $sin(turn));
    carrier_im = leakage_im + gain * (linear_re * $sin(turn) + linear_im * $cos(turn));
    power_dbm  = 10.0 * $log10((carrier_re ** 2 + carrier_im ** 2) / (2.0 * LOAD_OHM) / 1.0e-3);
  end

endmodule
