// Built-in self-test
//
// ctrl bit 5 asks for one whole monitor reading with a 32-cycle frequency
// window; at its end every reading is held against its limit register:
//
//   frequency  |count - EXPECTED| > lim_freq, count in /4 counts over the window
//   duty       |duty code| > lim_duty, for each of I, Q, Ib and Qb
//   qerr       |qerr code| > lim_qerr, for each of the I/Q and Ib/Qb pairs
//
// A reading exactly at its limit passes. The codes are the monitor's signed
// registers (duty 0.278% a step about 50%, qerr 0.5 deg a step about 90 deg),
// so a limit is a magnitude in the same steps.
//
// The window is the BIST's own: the monitor takes WINDOW in place of the
// window register while the BIST waits or runs, and the register is never
// written. A BIST waits, as a monitor request does, until the sequencer rests;
// one cut short by a restart waits again and runs from the start. A start
// while one waits or runs adds nothing.
`timescale 1ps/1ps

module bist #(
  parameter int WINDOW   = 5,   // 2^5 = 32 reference cycles
  // in lock f_vco = 16 fref, so the /4 tap counts 4 a reference cycle: 128 over 32
  parameter int EXPECTED = 128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,         // ctrl bit 5
  input  logic        abandon,       // the monitor is cleared: the sequencer left its rest
  input  logic        granted,       // the monitor starts for the BIST in this cycle
  input  logic        monitor_done,  // the monitor's readings are complete in this cycle
  input  logic [7:0]  lim_freq,
  input  logic [7:0]  lim_duty,
  input  logic [7:0]  lim_qerr,
  input  logic [15:0] freq,
  input  logic [31:0] duty,
  input  logic [15:0] qerr,
  output logic        request,       // waiting for the monitor
  output logic        active,        // waiting or running: the monitor's window is window
  output logic [3:0]  window,
  output logic        done_flag,     // status bit 7
  output logic        fail_flag      // status bit 5
);

  typedef enum logic [1:0] {IDLE, WAIT, RUN} state_t;

  state_t state;

  assign request = (state == WAIT);
  assign active  = (state != IDLE);
  assign window  = 4'(WINDOW);

  // magnitude of a signed 8-bit code, 0 to 128
  function automatic logic [7:0] magnitude(input logic [7:0] code);
    return code[7] ? 8'(-code) : code;
  endfunction

  // |count - EXPECTED|, the count saturating at 65535
  logic [16:0] freq_diff;
  logic [15:0] freq_dev;

  assign freq_diff = {1'b0, freq} - 17'(EXPECTED);
  assign freq_dev  = freq_diff[16] ? 16'(-freq_diff) : freq_diff[15:0];

  // each reading past its limit: the count; duty of I, Q, Ib, Qb; qerr of
  // I/Q and Ib/Qb
  logic       freq_out;
  logic [3:0] duty_out;
  logic [1:0] qerr_out;

  assign freq_out    = freq_dev > {8'b0, lim_freq};
  assign duty_out[0] = magnitude(duty[7:0])   > lim_duty;
  assign duty_out[1] = magnitude(duty[15:8])  > lim_duty;
  assign duty_out[2] = magnitude(duty[23:16]) > lim_duty;
  assign duty_out[3] = magnitude(duty[31:24]) > lim_duty;
  assign qerr_out[0] = magnitude(qerr[7:0])   > lim_qerr;
  assign qerr_out[1] = magnitude(qerr[15:8])  > lim_qerr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      done_flag <= 1'b0;
      fail_flag <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start) begin
          done_flag <= 1'b0;
          fail_flag <= 1'b0;
          state     <= WAIT;
        end

        WAIT: if (granted) state <= RUN;

        // the readings hold in the cycle of monitor_done, which wins over a
        // clear that comes with it
        RUN: if (monitor_done) begin
          done_flag <= 1'b1;
          fail_flag <= freq_out || (|duty_out) || (|qerr_out);
          state     <= IDLE;
        end else if (abandon) begin
          state <= WAIT;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
