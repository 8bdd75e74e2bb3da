// Behavioural quadrature detector, ladder and comparator
`timescale 1ps/1fs

module quad_model (
  input  logic [2:0] sel,
  input  logic       pol,
  input  logic       swap,
  input  logic       cmp_clk,
  input  logic [5:0] ladder,
  input  logic [4:0] trim_q,
  input  logic [4:0] trim_qb,
  output logic       cmp_out
);

  // outputs: duties, rising-edge skew from 90 deg at mid-scale trim
  real duty_i = 0.5, duty_q = 0.5, duty_ib = 0.5, duty_qb = 0.5;
  real skew_q = 0.0, skew_qb = 0.0;
  real trim_step = 0.55;

  // comparator offset and detector offset, as fractions of vdd
  real offset_cmp = 0.0;
  real offset_det = 0.0;
  // delay difference between the detector's input paths: the XOR reads it
  // with one sign, and with the other when its inputs are exchanged
  real offset_paths = 0.0;

  // settling demanded before a decision
  real ref_period = 4000.0;
  int  early      = 0;
  int  decisions  = 0;

  // chop states must run (swap, pol) = 00, 10, 01, 11; a search, or one
  // cut short by a restart, begins again at 00
  int       out_of_order = 0;
  bit [1:0] last_chop    = 2'b01;

  function automatic real error_iq();
    return skew_q + trim_step * (real'(trim_q) - 16.0);
  endfunction

  function automatic real error_ibqb();
    return skew_qb + trim_step * (real'(trim_qb) - 16.0);
  endfunction

  // mean of the XOR: rising spacing / 180 plus the duty difference
  function automatic real reading();
    case (sel)
      3'b000:         return (90.0 + error_iq()) / 180.0 + duty_q - duty_i - offset_paths;
      3'b001:         return (90.0 + error_iq()) / 180.0 + duty_q - duty_i + offset_paths;
      3'b010:         return (90.0 + error_ibqb()) / 180.0 + duty_qb - duty_ib - offset_paths;
      3'b011:         return (90.0 + error_ibqb()) / 180.0 + duty_qb - duty_ib + offset_paths;
      3'b100:         return duty_i;
      3'b101:         return duty_q;
      3'b110:         return duty_ib;
      default:        return duty_qb;
    endcase
  endfunction

  real t_select = 0.0, t_ladder = 0.0, t_trim = 0.0;

  always @(sel or pol)               t_select = $realtime;
  always @(ladder or swap)           t_ladder = $realtime;
  always @(trim_q or trim_qb)        t_trim   = $realtime;

  initial cmp_out = 0;

  // StrongARM decision on the rising clock, latched 100 ps later
  always @(posedge cmp_clk) begin
    real vdet, vref, plus, minus;
    bit  settled;
    decisions = decisions + 1;
    settled = ($realtime - t_select >= 3.9 * ref_period)
           && ($realtime - t_trim   >= 3.9 * ref_period)
           && ($realtime - t_ladder >= 0.9 * ref_period);
    vdet  = (pol ? 1.0 - reading() : reading()) + offset_det;
    vref  = 0.5 + (real'(ladder) - 32.0) / 360.0;
    plus  = swap ? vref : vdet;
    minus = swap ? vdet : vref;
    if (!settled) early = early + 1;
    if ({swap, pol} != last_chop && {swap, pol} != 2'b00
        && !(last_chop == 2'b00 && {swap, pol} == 2'b10)
        && !(last_chop == 2'b10 && {swap, pol} == 2'b01)
        && !(last_chop == 2'b01 && {swap, pol} == 2'b11))
      out_of_order = out_of_order + 1;
    last_chop = {swap, pol};
    #100 cmp_out = settled ? (plus - minus + offset_cmp > 0.0) : $urandom_range(1, 0);
  end

endmodule
