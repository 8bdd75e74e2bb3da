// qclk controller
`timescale 1ps/1ps

module qclk_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_div4,
  input  logic       ld,
  input  logic       cmp_out,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic       ring_en,
  output logic       preset,
  output logic       cp_en,
  output logic [2:0] band,
  output logic [1:0] icp,
  output logic [4:0] trim_q,
  output logic [4:0] trim_qb,
  output logic [2:0] sel,
  output logic       pol,
  output logic       swap,
  output logic       cmp_clk,
  output logic [5:0] ladder,
  output logic       lock
);

  // resets, one synchroniser a clock
  logic rst_ref_n, rst_div4_n;

  reset_sync u_rst_ref  (.clk(clk_ref),  .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync u_rst_div4 (.clk(clk_div4), .rst_n(rst_n), .rst_sync_n(rst_div4_n));

  // registers
  logic        enable, restart, force_band, force_trim, start_monitor, start_bist;
  logic        start_qerr, qerr_pair, qerr_keep;
  logic [2:0]  band_reg;
  logic [4:0]  trim_q_reg, trim_qb_reg;
  logic [3:0]  window;
  logic [7:0]  lim_freq, lim_duty, lim_qerr;
  logic [7:0]  status;
  logic [15:0] freq;
  logic [31:0] duty;
  logic [15:0] qerr;
  logic        band_write, trim_q_write, trim_qb_write;
  logic [2:0]  band_found;
  logic [4:0]  trim_code;

  regs u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .enable, .restart, .force_band, .force_trim, .start_monitor, .start_bist,
    .start_qerr, .qerr_pair, .qerr_keep,
    .band(band_reg), .icp, .trim_q(trim_q_reg), .trim_qb(trim_qb_reg), .window,
    .lim_freq, .lim_duty, .lim_qerr,
    .band_write, .band_found, .trim_q_write, .trim_qb_write, .trim_found(trim_code),
    .status, .freq, .duty, .qerr
  );

  // sequencer
  logic locked, lock_lost, watchdog_restart, ref_lost;
  logic band_done, no_band, dead, trim_done, trim_fail;
  logic searching, trimming, settled, clear, band_start, trim_start;
  logic band_fail_flag, trim_done_flag, trim_fail_flag, watchdog_flag;

  startup u_startup (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .enable, .restart, .watchdog_restart, .force_band, .force_trim,
    .locked, .lock_lost, .band_done, .no_band, .dead, .trim_done, .trim_fail,
    .bias_en, .ring_en, .preset, .cp_en, .searching, .trimming, .settled,
    .clear, .band_start, .trim_start, .band_write,
    .band_fail_flag, .trim_done_flag, .trim_fail_flag, .watchdog_flag
  );

  lock_detect u_lock (
    .clk(clk_ref), .rst_n(rst_ref_n), .enable(cp_en), .ld,
    .locked, .lost(lock_lost)
  );

  watchdog u_watchdog (
    .clk_ref, .rst_ref_n, .clk_div4, .rst_div4_n,
    .arm(cp_en), .ref_lost, .restart(watchdog_restart)
  );

  // a lost reference drops the flag at once, from the divider side
  assign lock = locked && !ref_lost;

  // divider count, shared by the band search and the monitor
  logic        count_start, count_done, count_busy;
  logic [3:0]  count_window;
  logic [15:0] count;
  logic        band_count_start, monitor_count_start;
  logic [3:0]  band_count_window, monitor_count_window;

  assign count_start  = searching ? band_count_start  : monitor_count_start;
  assign count_window = searching ? band_count_window : monitor_count_window;

  freq_count u_count (
    .clk_ref, .rst_ref_n, .clk_div4, .rst_div4_n,
    .clear, .start(count_start), .window(count_window),
    .busy(count_busy), .done(count_done), .count
  );

  logic [2:0] band_trial;

  band_search u_band (
    .clk(clk_ref), .rst_n(rst_ref_n), .clear, .start(band_start),
    .band(band_trial), .count_start(band_count_start), .count_window(band_count_window),
    .count_done, .count, .done(band_done), .no_band, .dead
  );

  assign band_found = band_trial;
  assign band = (searching && !force_band) ? band_trial : band_reg;

  // detector searches, shared by the trim and the monitor
  logic       search_start, search_done, search_busy;
  logic [2:0] search_select;
  logic [8:0] search_sum;
  logic       trim_search_start, monitor_search_start;
  logic [2:0] trim_search_select, monitor_search_select;
  logic       monitor_busy, monitor_clear;

  assign search_start  = monitor_busy ? monitor_search_start  : trim_search_start;
  assign search_select = monitor_busy ? monitor_search_select : trim_search_select;

  chop_search u_search (
    .clk(clk_ref), .rst_n(rst_ref_n), .clear,
    .start(search_start), .select(search_select), .cmp_out,
    .sel, .pol, .swap, .cmp_clk, .ladder,
    .busy(search_busy), .done(search_done), .sum(search_sum)
  );

  logic trim_active_q, trim_active_qb;

  quad_trim u_trim (
    .clk(clk_ref), .rst_n(rst_ref_n), .clear, .start(trim_start),
    .search_start(trim_search_start), .search_select(trim_search_select),
    .search_done, .search_sum,
    .active_q(trim_active_q), .active_qb(trim_active_qb), .code(trim_code),
    .write_q(trim_q_write), .write_qb(trim_qb_write),
    .done(trim_done), .fail(trim_fail)
  );

  assign trim_q  = trim_active_q  ? trim_code : trim_q_reg;
  assign trim_qb = trim_active_qb ? trim_code : trim_qb_reg;

  // the monitor runs only while the sequencer rests, and a request made
  // meanwhile waits for it; a waiting BIST goes first, and a request of the
  // user's waits for its reading to end
  logic monitor_pending, monitor_quick, monitor_start, monitor_done, monitor_finished;
  logic bist_request, bist_active, bist_done_flag, bist_fail_flag;
  logic [3:0] bist_window;

  // a whole reading wins over a qerr-alone request made with it
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      monitor_pending <= 1'b0;
      monitor_quick   <= 1'b0;
    end else if (start_monitor || start_qerr) begin
      monitor_pending <= 1'b1;
      monitor_quick   <= !start_monitor && (monitor_quick || !monitor_pending);
    end else if (monitor_start && !bist_request) begin
      monitor_pending <= 1'b0;
    end
  end

  assign monitor_start = (monitor_pending || bist_request) && settled && !monitor_busy && !clear;
  assign monitor_clear = !settled;

  // the BIST's reading is a whole one, over its own window
  monitor u_monitor (
    .clk(clk_ref), .rst_n(rst_ref_n), .clear(monitor_clear), .start(monitor_start),
    .quick(monitor_quick && !bist_request), .pair(qerr_pair), .keep(qerr_keep),
    .window(bist_active ? bist_window : window),
    .count_start(monitor_count_start), .count_window(monitor_count_window),
    .count_done, .count,
    .search_start(monitor_search_start), .search_select(monitor_search_select),
    .search_done, .search_sum,
    .busy(monitor_busy), .done(monitor_done), .finished(monitor_finished),
    .freq, .duty, .qerr
  );

  bist u_bist (
    .clk(clk_ref), .rst_n(rst_ref_n), .start(start_bist), .abandon(monitor_clear),
    .granted(monitor_start && bist_request), .monitor_done,
    .lim_freq, .lim_duty, .lim_qerr, .freq, .duty, .qerr,
    .request(bist_request), .active(bist_active), .window(bist_window),
    .done_flag(bist_done_flag), .fail_flag(bist_fail_flag)
  );

  assign status = {bist_done_flag, watchdog_flag, bist_fail_flag, monitor_finished,
                   trim_fail_flag, trim_done_flag, band_fail_flag, lock};

endmodule
