// Register file
//
// 8-bit registers, written on clk_ref, read combinationally.
//
//  Addr  Name      Bits  Reset  Access  Contents
//  0x0   ctrl      0     1      rw      enable
//                  1     0      w1      restart (self-clearing, reads 0)
//                  2     0      rw      force band
//                  3     0      rw      force trim
//                  4     0      w1      start monitor (self-clearing, reads 0)
//                  5     0      w1      start BIST (self-clearing, reads 0)
//                  6     0      w1      start qerr alone: the duties and XOR
//                                       of the pair that window bit 6 selects
//                                       (self-clearing, reads 0)
//  0x1   band      2:0   0      rw      chosen band, or the forced band
//                  5:4   0      rw      Icp code (0..3: 30, 45, 60, 90 uA)
//  0x2   status    0     0      ro      lock
//                  1     0      ro      band fail
//                  2     0      ro      trim done
//                  3     0      ro      trim fail
//                  4     0      ro      monitor done
//                  5     0      ro      BIST fail
//                  6     0      ro      watchdog fired (cleared by restart)
//                  7     0      ro      BIST done
//  0x3   trim_q    4:0   16     rw      Q trim, result or forced code
//  0x4   trim_qb   4:0   16     rw      Qb trim, result or forced code
//  0x5   freq_lo   7:0   0      ro      divider /4 count over the window
//  0x6   freq_hi   7:0   0      ro      its high byte
//  0x7   window    3:0   5      rw      window 2^k reference cycles
//                  5:4   0      rw      duty register source: I, Q, Ib, Qb
//                  6     0      rw      qerr register source: I/Q, Ib/Qb
//                  7     0      rw      qerr alone keeps the duties: the XOR
//                                       alone, against the pair's last duty
//                                       readings
//  0x8   duty      7:0   0      ro      duty - 50%, signed, 0.278% a step
//  0x9   qerr      7:0   0      ro      rising-edge error from 90 deg,
//                                       signed, 0.5 deg a step
//  0xa   lim_freq  7:0   2      rw      BIST limits, each the largest
//  0xb   lim_duty  7:0   7      rw      magnitude that passes: |count - 128|
//  0xc   lim_qerr  7:0   4      rw      over 32 cycles, |duty|, |qerr| codes
//
// Hardware writes (band, trim results) land in the same fields; a
// register write in the same cycle wins.
`timescale 1ps/1ps

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  output logic        enable,
  output logic        restart,
  output logic        force_band,
  output logic        force_trim,
  output logic        start_monitor,
  output logic        start_bist,
  output logic        start_qerr,
  output logic        qerr_pair,
  output logic        qerr_keep,
  output logic [2:0]  band,
  output logic [1:0]  icp,
  output logic [4:0]  trim_q,
  output logic [4:0]  trim_qb,
  output logic [3:0]  window,
  output logic [7:0]  lim_freq,
  output logic [7:0]  lim_duty,
  output logic [7:0]  lim_qerr,

  input  logic        band_write,
  input  logic [2:0]  band_found,
  input  logic        trim_q_write,
  input  logic        trim_qb_write,
  input  logic [4:0]  trim_found,
  input  logic [7:0]  status,
  input  logic [15:0] freq,
  input  logic [31:0] duty,
  input  logic [15:0] qerr
);

  logic [1:0] duty_source;
  logic       qerr_source;
  logic       keep_duties;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      restart       <= 1'b0;
      force_band    <= 1'b0;
      force_trim    <= 1'b0;
      start_monitor <= 1'b0;
      start_bist    <= 1'b0;
      start_qerr    <= 1'b0;
      band          <= '0;
      icp           <= '0;
      trim_q        <= 5'd16;
      trim_qb       <= 5'd16;
      window        <= 4'd5;
      duty_source   <= '0;
      qerr_source   <= 1'b0;
      keep_duties   <= 1'b0;
      lim_freq      <= 8'd2;
      lim_duty      <= 8'd7;
      lim_qerr      <= 8'd4;
    end else begin
      restart       <= 1'b0;
      start_monitor <= 1'b0;
      start_bist    <= 1'b0;
      start_qerr    <= 1'b0;

      // results of the calibration
      if (band_write)    band    <= band_found;
      if (trim_q_write)  trim_q  <= trim_found;
      if (trim_qb_write) trim_qb <= trim_found;

      if (we) begin
        case (addr)
          4'h0: begin
            enable        <= wdata[0];
            restart       <= wdata[1];
            force_band    <= wdata[2];
            force_trim    <= wdata[3];
            start_monitor <= wdata[4];
            start_bist    <= wdata[5];
            start_qerr    <= wdata[6];
          end
          4'h1: begin
            band <= wdata[2:0];
            icp  <= wdata[5:4];
          end
          4'h3: trim_q  <= wdata[4:0];
          4'h4: trim_qb <= wdata[4:0];
          4'h7: begin
            window      <= wdata[3:0];
            duty_source <= wdata[5:4];
            qerr_source <= wdata[6];
            keep_duties <= wdata[7];
          end
          4'ha: lim_freq <= wdata;
          4'hb: lim_duty <= wdata;
          4'hc: lim_qerr <= wdata;
          default: ;
        endcase
      end
    end
  end

  assign qerr_pair = qerr_source;
  assign qerr_keep = keep_duties;

  // readings split into bytes
  logic [7:0] freq_lo, freq_hi, duty_read, qerr_read;
  assign freq_lo   = freq[7:0];
  assign freq_hi   = freq[15:8];
  assign duty_read = duty[8*duty_source +: 8];
  assign qerr_read = qerr_source ? qerr[15:8] : qerr[7:0];

  always_comb begin
    case (addr)
      4'h0:    rdata = {4'b0, force_trim, force_band, 1'b0, enable};
      4'h1:    rdata = {2'b0, icp, 1'b0, band};
      4'h2:    rdata = status;
      4'h3:    rdata = {3'b0, trim_q};
      4'h4:    rdata = {3'b0, trim_qb};
      4'h5:    rdata = freq_lo;
      4'h6:    rdata = freq_hi;
      4'h7:    rdata = {keep_duties, qerr_source, duty_source, window};
      4'h8:    rdata = duty_read;
      4'h9:    rdata = qerr_read;
      4'ha:    rdata = lim_freq;
      4'hb:    rdata = lim_duty;
      4'hc:    rdata = lim_qerr;
      default: rdata = 8'h00;
    endcase
  end

endmodule
