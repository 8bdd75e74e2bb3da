// Self-checking bench of qclk_ctrl in a behavioural loop
`timescale 1ps/1fs

module tb_qclk_ctrl;

  logic       rst_n;
  logic       reg_we = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  logic [7:0] reg_rdata;
  logic       clk_ref, clk_div4, ld, cmp_out;
  logic       bias_en, ring_en, preset, cp_en, pol, swap, cmp_clk, lock;
  logic [2:0] band, sel;
  logic [1:0] icp;
  logic [4:0] trim_q, trim_qb;
  logic [5:0] ladder;

  qclk_ctrl dut (.*);

  loop_model loop (
    .bias_en, .ring_en, .preset, .cp_en, .band, .clk_ref, .clk_div4, .ld
  );

  quad_model quad (
    .sel, .pol, .swap, .cmp_clk, .ladder, .trim_q, .trim_qb, .cmp_out
  );

  // register addresses and status bits
  localparam logic [3:0] CTRL = 4'h0, BAND = 4'h1, STATUS = 4'h2, TRIM_Q = 4'h3,
                         TRIM_QB = 4'h4, FREQ_LO = 4'h5, FREQ_HI = 4'h6, WINDOW = 4'h7,
                         DUTY = 4'h8, QERR = 4'h9, LIM_FREQ = 4'ha, LIM_DUTY = 4'hb,
                         LIM_QERR = 4'hc;
  localparam int LOCK = 0, BAND_FAIL = 1, TRIM_DONE = 2, TRIM_FAIL = 3,
                 MONITOR_DONE = 4, BIST_FAIL = 5, WATCHDOG = 6, BIST_DONE = 7;

  int failures = 0;
  int checks   = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    checks = checks + 1;
    if (!ok) failures = failures + 1;
    $display("check %-44s %s  %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  // register access on the reference clock
  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    reg_we    = 1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  task automatic status(output logic [7:0] s);
    read_reg(STATUS, s);
  endtask

  // one reference cycle, sampled clear of the edge
  task automatic tick();
    @(posedge clk_ref);
    #10;
  endtask

  task automatic cycles(input int n);
    repeat (n) tick();
  endtask

  // wait for a condition on the reference clock, up to a count of cycles
  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!lock && taken < limit) begin
      tick();
      taken = taken + 1;
    end
  endtask

  task automatic wait_trim(input int limit, output int taken);
    logic [7:0] s;
    taken = 0;
    status(s);
    while (!s[TRIM_DONE] && taken < limit) begin
      tick();
      taken = taken + 1;
      status(s);
    end
  endtask

  task automatic wait_monitor(input int limit, output int taken);
    logic [7:0] s;
    taken = 0;
    status(s);
    while (!s[MONITOR_DONE] && taken < limit) begin
      tick();
      taken = taken + 1;
      status(s);
    end
  endtask

  // a BIST from ctrl bit 5, enable kept; status once it is done, or after
  // limit cycles
  task automatic run_bist(input int limit, output logic [7:0] s, output int taken);
    write_reg(CTRL, 8'h21);
    cycles(2);
    taken = 0;
    status(s);
    while (!s[BIST_DONE] && taken < limit) begin
      tick();
      taken = taken + 1;
      status(s);
    end
  endtask

  function automatic string output_name(input int k);
    string names[4] = '{"I", "Q", "Ib", "Qb"};
    return names[k];
  endfunction

  function automatic string pair_name(input int k);
    string names[2] = '{"I/Q", "Ib/Qb"};
    return names[k];
  endfunction

  function automatic int magnitude(input logic [7:0] code);
    return $signed(code) < 0 ? -$signed(code) : $signed(code);
  endfunction

  // the readings that the last monitor reading left: |freq - 128|, and the
  // largest |duty| of the four outputs and |qerr| of the two pairs, in codes;
  // the window register's duty and qerr sources are walked and set back to
  // the given value
  task automatic bist_readings(input logic [7:0] window_value, output int freq_dev,
                               output int duty_max, output int qerr_max);
    logic [7:0] lo, hi, code;
    read_reg(FREQ_LO, lo);
    read_reg(FREQ_HI, hi);
    freq_dev = {hi, lo} > 128 ? {hi, lo} - 128 : 128 - {hi, lo};
    duty_max = 0;
    for (int k = 0; k < 4; k++) begin
      write_reg(WINDOW, {2'b00, 2'(k), window_value[3:0]});
      read_reg(DUTY, code);
      if (magnitude(code) > duty_max) duty_max = magnitude(code);
    end
    qerr_max = 0;
    for (int k = 0; k < 2; k++) begin
      write_reg(WINDOW, {1'b0, 1'(k), 2'b00, window_value[3:0]});
      read_reg(QERR, code);
      if (magnitude(code) > qerr_max) qerr_max = magnitude(code);
    end
    write_reg(WINDOW, window_value);
  endtask

  // the models back to a nominal 4 GHz part at 250 MHz
  task automatic nominal();
    loop.ref_period = 4000.0;
    loop.ref_run    = 1;
    loop.f_top      = 6.0e9;
    loop.f_scale    = 1.0;
    loop.f_clamp    = 1.0e12;
    loop.dead       = 0;
    loop.div_stop   = 0;
    loop.offset     = 0.0;
    loop.ld_stuck0  = 0;
    loop.ld_force1  = 0;
    loop.ld_length  = 0;
    loop.x          = loop.x_preset;
    loop.shift      = 0.0;
    quad.ref_period = 4000.0;
    quad.duty_i  = 0.5;
    quad.duty_q  = 0.5;
    quad.duty_ib = 0.5;
    quad.duty_qb = 0.5;
    quad.skew_q  = 0.0;
    quad.skew_qb = 0.0;
    quad.offset_cmp = 0.0;
    quad.offset_det = 0.0;
    quad.offset_paths = 0.0;
  endtask

  task automatic restart_chip();
    rst_n = 0;
    #20000;
    @(negedge clk_ref);
    rst_n = 1;
    cycles(3);
  endtask

  // the lowest band whose count at the preset is at most 127
  function automatic int expected_band();
    real f, count;
    for (int b = 0; b < 8; b++) begin
      f = loop.f_scale * loop.f_top * (loop.band_ratio ** b) * (1.0 + loop.span * loop.x_preset);
      count = f / 4.0 * 32.0 * loop.ref_period * 1.0e-12;
      if (count < 127.0) return b;
    end
    return 7;
  endfunction

  function automatic real abs_real(input real v);
    return v < 0.0 ? -v : v;
  endfunction

  // reference period for which band b counts the given number at the preset
  function automatic real period_for(input int b, input real count);
    real f;
    f = loop.f_scale * loop.f_top * (loop.band_ratio ** b) * (1.0 + loop.span * loop.x_preset);
    return count / (f / 4.0 * 32.0) * 1.0e12;
  endfunction

  logic [7:0] value, value2;
  int         taken, lock_cycles, trim_cycles;
  real        t_release, t_lock, t_event;
  bit         ok;
  int         band_cycles, bias_seen, ring_seen;

  initial begin
    nominal();

    // reset values and the start-up order
    $display("case: start-up at 250 MHz, 4 GHz");
    rst_n = 1'bx;
    #1;
    rst_n = 0;
    #20000;
    @(negedge clk_ref);
    read_reg(CTRL, value);     check("reset ctrl = 0x01", value == 8'h01, $sformatf("0x%02x", value));
    read_reg(BAND, value);     check("reset band = 0x00", value == 8'h00, $sformatf("0x%02x", value));
    read_reg(STATUS, value);   check("reset status = 0x00", value == 8'h00, $sformatf("0x%02x", value));
    read_reg(TRIM_Q, value);   check("reset trim_q = 16", value == 8'd16, $sformatf("%0d", value));
    read_reg(TRIM_QB, value);  check("reset trim_qb = 16", value == 8'd16, $sformatf("%0d", value));
    read_reg(WINDOW, value);   check("reset window = 5", value == 8'd5, $sformatf("%0d", value));
    read_reg(LIM_FREQ, value); check("reset lim_freq = 2", value == 8'd2, $sformatf("%0d", value));
    read_reg(LIM_DUTY, value); check("reset lim_duty = 7", value == 8'd7, $sformatf("%0d", value));
    read_reg(LIM_QERR, value); check("reset lim_qerr = 4", value == 8'd4, $sformatf("%0d", value));
    check("reset outputs off", !bias_en && !ring_en && !preset && !cp_en && !lock && icp == 0);

    rst_n = 1;
    t_release = $realtime;
    bias_seen = 0;
    ring_seen = 0;
    taken = 0;
    while (!ring_en && taken < 100) begin
      tick();
      taken = taken + 1;
      if (bias_en && !bias_seen) bias_seen = taken;
      if (ring_en && !ring_seen) ring_seen = taken;
    end
    check("bias before ring", bias_seen > 0 && ring_seen > bias_seen,
          $sformatf("bias at %0d, ring at %0d cycles", bias_seen, ring_seen));
    check("bias and ring within 0.1 us", ($realtime - t_release) <= 100000.0,
          $sformatf("%.1f ns", ($realtime - t_release) / 1000.0));

    band_cycles = 0;
    ok = 1;
    while (preset && band_cycles < 400) begin
      tick();
      band_cycles = band_cycles + 1;
      if (cp_en && preset) ok = 0;
    end
    check("pump off during the search", ok);
    check("ring settling, preset and search within 80 + 64 + 3 x 48 cycles", band_cycles <= 80 + 64 + 3 * 48,
          $sformatf("%0d cycles", band_cycles));
    check("band chosen as the model expects", band == expected_band(),
          $sformatf("band %0d, expected %0d", band, expected_band()));
    check("pump on after the search", cp_en);

    wait_lock(2000, lock_cycles);
    t_lock = $realtime;
    check("lock at 4 GHz", lock, $sformatf("%0d cycles after the search", lock_cycles));
    check("lock time under 2 us", lock && (t_lock - t_release) < 2.0e6,
          $sformatf("%.2f us from reset", (t_lock - t_release) / 1.0e6));
    read_reg(BAND, value);
    check("band register holds the choice", value[2:0] == band, $sformatf("0x%02x", value));

    wait_trim(4000, trim_cycles);
    read_reg(STATUS, value);
    check("trim done", value[TRIM_DONE] && !value[TRIM_FAIL], $sformatf("status 0x%02x, %0d cycles", value, trim_cycles));
    check("I/Q within 0.8 deg after trim", abs_real(quad.error_iq()) <= 0.8,
          $sformatf("%.2f deg, code %0d", quad.error_iq(), trim_q));
    check("Ib/Qb within 0.8 deg after trim", abs_real(quad.error_ibqb()) <= 0.8,
          $sformatf("%.2f deg, code %0d", quad.error_ibqb(), trim_qb));
    check("no decision before settling", quad.early == 0, $sformatf("%0d early", quad.early));

    // monitor
    $display("case: monitor in lock");
    write_reg(CTRL, 8'h11);
    wait_monitor(2000, taken);
    read_reg(FREQ_LO, value); read_reg(FREQ_HI, value2);
    check("monitor done", taken < 2000, $sformatf("%0d cycles", taken));
    check("freq = 128 +/- 1 over 32 cycles", {value2, value} >= 127 && {value2, value} <= 129,
          $sformatf("%0d", {value2, value}));
    write_reg(WINDOW, 8'h08);
    write_reg(CTRL, 8'h11);
    cycles(2);
    wait_monitor(4000, taken);
    read_reg(FREQ_LO, value); read_reg(FREQ_HI, value2);
    check("freq = 1024 +/- 1 over 256 cycles", {value2, value} >= 1023 && {value2, value} <= 1025,
          $sformatf("%0d", {value2, value}));
    write_reg(WINDOW, 8'h05);

    // a restart in the middle of a long count
    write_reg(WINDOW, 8'h0A);
    write_reg(CTRL, 8'h11);
    cycles(200);
    write_reg(CTRL, 8'h03);
    while (!cp_en) tick();
    check("search after a monitor count cut short", band == expected_band(),
          $sformatf("band %0d, expected %0d", band, expected_band()));
    wait_lock(2000, lock_cycles);
    wait_trim(4000, taken);
    write_reg(WINDOW, 8'h05);

    // registers
    $display("case: registers");
    write_reg(LIM_FREQ, 8'hA5); read_reg(LIM_FREQ, value); check("lim_freq write/read", value == 8'hA5);
    write_reg(LIM_DUTY, 8'h5A); read_reg(LIM_DUTY, value); check("lim_duty write/read", value == 8'h5A);
    write_reg(LIM_QERR, 8'h3C); read_reg(LIM_QERR, value); check("lim_qerr write/read", value == 8'h3C);
    write_reg(WINDOW, 8'h7F);   read_reg(WINDOW, value);   check("window write/read", value == 8'h7F);
    write_reg(WINDOW, 8'h05);
    write_reg(BAND, 8'h35);     read_reg(BAND, value);     check("band/icp write/read", value == 8'h35);
    check("icp from register 0x1", icp == 2'b11, $sformatf("%0d", icp));
    write_reg(BAND, {2'b00, 2'b00, 1'b0, band});
    read_reg(STATUS, value2);
    write_reg(STATUS, 8'hFF);   read_reg(STATUS, value);   check("status read only", value == value2);
    read_reg(FREQ_LO, value2);
    write_reg(FREQ_LO, ~value2); read_reg(FREQ_LO, value); check("freq read only", value == value2);
    write_reg(4'hE, 8'hFF);     read_reg(4'hE, value);     check("unused address reads 0", value == 8'h00);
    write_reg(CTRL, 8'h21);     read_reg(CTRL, value);
    check("restart, monitor and BIST bits read 0", value == 8'h01, $sformatf("0x%02x", value));
    cycles(2);
    read_reg(STATUS, value);
    check("BIST started: done and fail cleared", !value[BIST_DONE] && !value[BIST_FAIL],
          $sformatf("status 0x%02x", value));
    taken = 0;
    while (!value[BIST_DONE] && taken < 2000) begin tick(); taken = taken + 1; read_reg(STATUS, value); end
    check("BIST in lock at the reset limits passes", value[BIST_DONE] && !value[BIST_FAIL],
          $sformatf("status 0x%02x, %0d cycles", value, taken));

    // restart from loss of lock
    $display("case: loss of lock and restart");
    loop.ld_force1 = 1;
    taken = 0;
    while (lock && taken < 20) begin tick(); taken = taken + 1; end
    check("lock drops after 4 of 8 flags", !lock && taken <= 8, $sformatf("%0d cycles", taken));
    loop.ld_force1 = 0;
    taken = 0;
    while (!preset && taken < 10) begin tick(); taken = taken + 1; end
    check("search restarts", preset, $sformatf("%0d cycles", taken));
    wait_lock(2000, lock_cycles);
    check("relock after the restart", lock, $sformatf("%0d cycles", lock_cycles));
    wait_trim(4000, taken);
    check("trim done again", taken < 4000);

    // ctrl.restart
    write_reg(CTRL, 8'h03);
    taken = 0;
    while (!preset && taken < 10) begin tick(); taken = taken + 1; end
    check("ctrl.restart starts a search", preset);
    wait_lock(2000, lock_cycles);
    check("relock after ctrl.restart", lock);
    wait_trim(4000, taken);

    // stopped reference, back at 312.5 MHz (F7)
    $display("case: reference stops, returns at 312.5 MHz");
    @(posedge clk_ref);
    loop.ref_run = 0;
    t_event = $realtime;
    #1000;
    while (lock && ($realtime - t_event) < 100000.0) #100;
    check("lock drops with the reference stopped", !lock,
          $sformatf("%.1f ns after the last edge", ($realtime - t_event) / 1000.0));
    #200000;
    loop.ref_period = 3200.0;
    quad.ref_period = 3200.0;
    loop.ref_run = 1;
    taken = 0;
    while (!preset && taken < 20) begin tick(); taken = taken + 1; end
    check("search restarts on the new reference", preset, $sformatf("%0d cycles", taken));
    read_reg(STATUS, value);
    check("watchdog flag set", value[WATCHDOG]);
    wait_lock(2000, lock_cycles);
    check("lock at 5 GHz", lock, $sformatf("%0d cycles", lock_cycles));
    check("band for 5 GHz", band == expected_band(), $sformatf("band %0d, expected %0d", band, expected_band()));
    wait_trim(4000, taken);
    check("trim done at 5 GHz", taken < 4000);
    write_reg(CTRL, 8'h03);
    cycles(3);
    read_reg(STATUS, value);
    check("restart clears the watchdog flag", !value[WATCHDOG]);
    wait_lock(2000, lock_cycles);
    wait_trim(4000, taken);

    // stopped divider (R4), ld unable to see it
    $display("case: divider stops");
    loop.ld_stuck0 = 1;
    loop.div_stop  = 1;
    taken = 0;
    while (lock && taken < 40) begin tick(); taken = taken + 1; end
    check("lock drops with the divider stopped", !lock && taken <= 16, $sformatf("%0d cycles", taken));
    taken = 0;
    while (taken < 400) begin tick(); taken = taken + 1; end
    read_reg(STATUS, value);
    check("stopped divider halts as a dead ring", value[BAND_FAIL] && preset && !cp_en,
          $sformatf("status 0x%02x", value));
    loop.div_stop  = 0;
    loop.ld_stuck0 = 0;
    write_reg(CTRL, 8'h03);
    wait_lock(2000, lock_cycles);
    check("relock after the divider returns", lock);
    wait_trim(4000, taken);

    // reference steps from 250 to 312.5 MHz without stopping
    $display("case: reference steps to 312.5 MHz in lock");
    nominal();
    restart_chip();
    wait_lock(2000, lock_cycles);
    wait_trim(4000, taken);
    write_reg(CTRL, 8'h11);
    cycles(5);
    loop.ref_period = 3200.0;
    quad.ref_period = 3200.0;
    taken = 0;
    while (lock && taken < 100) begin tick(); taken = taken + 1; end
    check("lock drops when the reference steps", !lock, $sformatf("%0d cycles", taken));
    wait_lock(3000, lock_cycles);
    check("relock at 5 GHz after the step", lock && band == expected_band(),
          $sformatf("%0d cycles, band %0d", lock_cycles, band));
    write_reg(CTRL, 8'h11);
    wait_monitor(3000, taken);
    read_reg(STATUS, value);
    check("monitor asked during the trim runs after it", value[MONITOR_DONE] && value[TRIM_DONE],
          $sformatf("status 0x%02x", value));
    read_reg(FREQ_LO, value); read_reg(FREQ_HI, value2);
    check("freq = 128 +/- 1 at 312.5 MHz", {value2, value} >= 127 && {value2, value} <= 129,
          $sformatf("%0d", {value2, value}));

    // disable
    write_reg(CTRL, 8'h00);
    cycles(4);
    check("enable = 0 turns all off", !bias_en && !ring_en && !preset && !cp_en && !lock);
    write_reg(CTRL, 8'h01);

    // F1: lagging, leading, outside the window, slow VCO
    $display("case: lock window (F1)");
    nominal();
    loop.offset = 40.0;
    restart_chip();
    wait_lock(3000, taken);
    check("lagging fb 40 ps inside the window locks", lock, $sformatf("%0d cycles", taken));

    nominal();
    loop.offset = -40.0;
    restart_chip();
    wait_lock(3000, taken);
    check("leading fb 40 ps inside the window locks", lock, $sformatf("%0d cycles", taken));

    nominal();
    loop.offset = 100.0;
    restart_chip();
    wait_lock(3000, taken);
    check("lagging fb 100 ps outside never locks", !lock);

    nominal();
    loop.offset = -100.0;
    restart_chip();
    wait_lock(3000, taken);
    check("leading fb 100 ps outside never locks", !lock);

    nominal();
    loop.f_clamp = 0.99 * 16.0 / (loop.ref_period * 1.0e-12);
    restart_chip();
    wait_lock(4000, taken);
    check("VCO 1% slow never locks", !lock);

    // F2: band edges
    $display("case: band edges (F2)");
    nominal();
    loop.ref_period = period_for(4, 126.5);
    quad.ref_period = loop.ref_period;
    restart_chip();
    wait (cp_en || !rst_n);
    check("band 4 counting 126.5 is kept", band == 3'd4, $sformatf("band %0d", band));
    read_reg(STATUS, value);
    check("no band fail", !value[BAND_FAIL]);

    nominal();
    loop.ref_period = period_for(4, 128.5);
    quad.ref_period = loop.ref_period;
    restart_chip();
    wait (cp_en || !rst_n);
    check("band 4 counting 128.5 is passed over", band == 3'd5, $sformatf("band %0d", band));

    nominal();
    loop.ref_period = period_for(0, 126.5);
    quad.ref_period = loop.ref_period;
    restart_chip();
    wait (cp_en || !rst_n);
    check("band 0 at the top edge", band == 3'd0, $sformatf("band %0d", band));

    nominal();
    loop.ref_period = period_for(7, 126.5);
    quad.ref_period = loop.ref_period;
    restart_chip();
    wait (cp_en || !rst_n);
    read_reg(STATUS, value);
    check("band 7 at the bottom edge", band == 3'd7 && !value[BAND_FAIL], $sformatf("band %0d", band));

    // failed calibrations
    $display("case: calibrations that cannot succeed");
    nominal();
    loop.ref_period = period_for(7, 128.5);
    quad.ref_period = loop.ref_period;
    restart_chip();
    wait (cp_en || !rst_n);
    read_reg(STATUS, value);
    check("no band qualifies: band fail, band 7", value[BAND_FAIL] && band == 3'd7,
          $sformatf("status 0x%02x, band %0d", value, band));

    // the worst crossing of the ranges (ff, 0.665 V, 105 C, passives -20%): the
    // slowest band runs at 4.06 GHz at vpreset (design review H5), over the
    // 3.969 GHz that a 4.0 GHz target at 250 MHz asks
    nominal();
    loop.f_scale = 4.06e9 / (loop.f_top * (loop.band_ratio ** 7) * (1.0 + loop.span * loop.x_preset));
    restart_chip();
    wait (cp_en || !rst_n);
    read_reg(STATUS, value);
    check("worst crossing, slowest band 4.06 GHz at vpreset: band fail, band 7",
          value[BAND_FAIL] && band == 3'd7, $sformatf("status 0x%02x, band %0d", value, band));

    nominal();
    loop.dead = 1;
    restart_chip();
    cycles(400);
    read_reg(STATUS, value);
    check("dead ring: band fail and halt", value[BAND_FAIL] && preset && !cp_en && !lock,
          $sformatf("status 0x%02x", value));

    nominal();
    loop.f_scale = 0.15;
    restart_chip();
    cycles(400);
    read_reg(STATUS, value);
    check("ring at 15% of speed counts as dead", value[BAND_FAIL] && preset && !cp_en,
          $sformatf("status 0x%02x", value));

    nominal();
    quad.skew_q = 15.0;
    restart_chip();
    wait_lock(3000, taken);
    wait_trim(4000, taken);
    read_reg(STATUS, value);
    check("trim at code 0 fails", value[TRIM_FAIL] && trim_q == 0,
          $sformatf("status 0x%02x, code %0d", value, trim_q));

    nominal();
    quad.skew_qb = -15.0;
    restart_chip();
    wait_lock(3000, taken);
    wait_trim(4000, taken);
    read_reg(STATUS, value);
    check("trim at code 31 fails", value[TRIM_FAIL] && trim_qb == 31,
          $sformatf("status 0x%02x, code %0d", value, trim_qb));

    // F5, F6: duties and offsets in the trim and the monitor
    $display("case: unequal duties and offsets (F5, F6)");
    nominal();
    quad.duty_i  = 0.495;
    quad.duty_q  = 0.515;
    quad.duty_ib = 0.51;
    quad.duty_qb = 0.49;
    quad.skew_q  = 4.0;
    quad.skew_qb = -3.0;
    restart_chip();
    wait_lock(3000, taken);
    wait_trim(4000, taken);
    check("I/Q with unequal duties", abs_real(quad.error_iq()) <= 0.8,
          $sformatf("%.2f deg, uncorrected %.2f", quad.error_iq(), 180.0 * (quad.duty_q - quad.duty_i)));
    check("Ib/Qb with unequal duties", abs_real(quad.error_ibqb()) <= 0.8,
          $sformatf("%.2f deg", quad.error_ibqb()));

    nominal();
    quad.offset_cmp = 6.0 / 180.0;
    quad.offset_det = 0.01;
    quad.offset_paths = 3.0 / 180.0;
    quad.skew_q  = -5.0;
    quad.skew_qb = 5.0;
    quad.duty_q  = 0.51;
    restart_chip();
    wait_lock(3000, taken);
    wait_trim(4000, taken);
    check("I/Q with comparator, detector and input path offsets", abs_real(quad.error_iq()) <= 0.8,
          $sformatf("%.2f deg", quad.error_iq()));
    check("Ib/Qb with comparator, detector and input path offsets", abs_real(quad.error_ibqb()) <= 0.8,
          $sformatf("%.2f deg", quad.error_ibqb()));

    // monitor across +/-6 deg with the offsets in place
    write_reg(CTRL, 8'h09);
    quad.skew_q  = 0.0;
    quad.skew_qb = 0.0;
    for (int code = 5; code <= 27; code += 11) begin
      write_reg(TRIM_Q, 8'(code));
      write_reg(TRIM_QB, 8'(32 - code));
      write_reg(WINDOW, 8'h05);
      write_reg(CTRL, 8'h19);
      cycles(2);
      wait_monitor(2000, taken);
      read_reg(QERR, value);
      check($sformatf("qerr I/Q at trim %0d", code),
            abs_real(0.5 * $signed(value) - quad.error_iq()) <= 1.0,
            $sformatf("read %.1f, true %.2f deg", 0.5 * $signed(value), quad.error_iq()));
      write_reg(WINDOW, 8'h45);
      read_reg(QERR, value);
      check($sformatf("qerr Ib/Qb at trim %0d", 32 - code),
            abs_real(0.5 * $signed(value) - quad.error_ibqb()) <= 1.0,
            $sformatf("read %.1f, true %.2f deg", 0.5 * $signed(value), quad.error_ibqb()));
    end
    // qerr alone (ctrl bit 6): the pair's duties and XOR, no frequency count
    begin
      int whole, alone;
      logic [7:0] freq_before, freq_after;
      write_reg(TRIM_Q, 8'd27);
      write_reg(TRIM_QB, 8'd5);
      write_reg(WINDOW, 8'h05);
      write_reg(CTRL, 8'h19);
      cycles(2);
      wait_monitor(2000, whole);
      read_reg(FREQ_LO, freq_before);
      write_reg(TRIM_Q, 8'd5);
      write_reg(TRIM_QB, 8'd27);
      write_reg(CTRL, 8'h49);
      cycles(2);
      wait_monitor(2000, alone);
      read_reg(QERR, value);
      check("qerr alone of I/Q at trim 5", abs_real(0.5 * $signed(value) - quad.error_iq()) <= 1.0,
            $sformatf("read %.1f, true %.2f deg", 0.5 * $signed(value), quad.error_iq()));
      check("qerr alone takes about half a whole reading", alone + 2 < whole / 2 + 10 && alone > whole / 3,
            $sformatf("%0d against %0d cycles", alone, whole));
      read_reg(FREQ_LO, freq_after);
      check("qerr alone leaves the count", freq_after == freq_before, $sformatf("0x%02x, 0x%02x", freq_before, freq_after));
      write_reg(WINDOW, 8'h45);
      write_reg(CTRL, 8'h49);
      cycles(2);
      wait_monitor(2000, alone);
      read_reg(QERR, value);
      check("qerr alone of Ib/Qb at trim 27", abs_real(0.5 * $signed(value) - quad.error_ibqb()) <= 1.0,
            $sformatf("read %.1f, true %.2f deg", 0.5 * $signed(value), quad.error_ibqb()));
      write_reg(WINDOW, 8'h05);
      read_reg(QERR, value);
      check("qerr alone of Ib/Qb keeps I/Q", abs_real(0.5 * $signed(value) - quad.error_iq()) <= 1.0,
            $sformatf("read %.1f, true %.2f deg", 0.5 * $signed(value), quad.error_iq()));
      // window bit 7: the XOR alone, against the pair's last duty readings
      begin
        int kept;
        write_reg(TRIM_Q, 8'd9);
        write_reg(WINDOW, 8'h85);
        read_reg(WINDOW, value);
        check("window bit 7 write/read", value == 8'h85, $sformatf("0x%02x", value));
        write_reg(CTRL, 8'h49);
        cycles(2);
        wait_monitor(2000, kept);
        read_reg(QERR, value);
        check("qerr keeping the duties of I/Q at trim 9", abs_real(0.5 * $signed(value) - quad.error_iq()) <= 1.0,
              $sformatf("read %.1f, true %.2f deg", 0.5 * $signed(value), quad.error_iq()));
        check("qerr keeping the duties takes about a third of qerr alone", kept + 2 < alone / 3 + 10 && kept > alone / 4,
              $sformatf("%0d against %0d cycles", kept, alone));
        write_reg(TRIM_Q, 8'd5);
        write_reg(WINDOW, 8'h05);
      end
      write_reg(CTRL, 8'h59);
      cycles(2);
      wait_monitor(2000, alone);
      check("a whole reading asked with qerr alone wins", alone + 2 > whole - 10,
            $sformatf("%0d against %0d cycles", alone + 2, whole));
      write_reg(TRIM_Q, 8'd27);
      write_reg(TRIM_QB, 8'd5);
      write_reg(CTRL, 8'h19);
      cycles(2);
      wait_monitor(2000, taken);
    end
    write_reg(WINDOW, 8'h15);
    read_reg(DUTY, value);
    check("duty of Q", abs_real(0.2778 * $signed(value) - 100.0 * (quad.duty_q - 0.5)) <= 0.5,
          $sformatf("read %.2f%%, true %.2f%%", 0.2778 * $signed(value), 100.0 * (quad.duty_q - 0.5)));
    write_reg(WINDOW, 8'h05);
    read_reg(DUTY, value);
    check("duty of I", abs_real(0.2778 * $signed(value)) <= 0.5, $sformatf("read %.2f%%", 0.2778 * $signed(value)));
    check("no decision before settling", quad.early == 0, $sformatf("%0d early", quad.early));
    check("chop states in the order 00, 10, 01, 11", quad.out_of_order == 0 && quad.decisions > 0,
          $sformatf("%0d out of order in %0d decisions", quad.out_of_order, quad.decisions));

    // lock counts
    $display("case: lock and loss counts (F1)");
    nominal();
    loop.ld_pattern = 64'h1_0000_0000;
    loop.ld_length  = 33;
    restart_chip();
    wait_lock(1500, taken);
    check("32 clean cycles in a row lock", lock, $sformatf("%0d cycles", taken));

    nominal();
    loop.ld_pattern = 64'h8000_0000;
    loop.ld_length  = 32;
    restart_chip();
    wait_lock(1500, taken);
    check("31 clean cycles in a row never lock", !lock);

    nominal();
    restart_chip();
    wait_lock(1500, taken);
    loop.ld_pattern = 64'b0010_0101;
    loop.ld_length  = 8;
    taken = 0;
    while (lock && taken < 200) begin tick(); taken = taken + 1; end
    check("3 flags in every 8 keep lock", lock);
    loop.ld_pattern = 64'b0101_0101;
    taken = 0;
    while (lock && taken < 200) begin tick(); taken = taken + 1; end
    check("4 flags in 8 drop lock", !lock && taken <= 10, $sformatf("%0d cycles", taken));
    loop.ld_length = 0;

    // forced band and trim
    $display("case: forced band and trim");
    nominal();
    restart_chip();
    write_reg(CTRL, 8'h00);
    write_reg(TRIM_Q, 8'd20);
    write_reg(TRIM_QB, 8'd12);
    write_reg(BAND, 8'h05);
    write_reg(CTRL, 8'h0D);
    while (!preset) tick();
    ok = 1;
    taken = 0;
    while (preset && taken < 200) begin
      if (band != 3'd5) ok = 0;
      tick();
      taken = taken + 1;
    end
    check("forced band held, no search", ok && band == 3'd5 && taken <= 10 + 80 + 64 + 2, $sformatf("%0d cycles of preset", taken));
    wait_lock(3000, taken);
    check("lock on the forced band", lock);
    cycles(50);
    check("forced trim codes", trim_q == 20 && trim_qb == 12, $sformatf("%0d, %0d", trim_q, trim_qb));

    // BIST: a whole monitor reading over its own 32-cycle window against
    // the limit registers; each reading driven past its limit in turn, and
    // each limit set at the reading and one step under it
    $display("case: BIST");
    nominal();
    restart_chip();
    write_reg(WINDOW, 8'h08);
    run_bist(6000, value, taken);
    read_reg(STATUS, value2);
    check("BIST asked during start-up runs once the sequencer rests", value[BIST_DONE] && value2[TRIM_DONE] && lock,
          $sformatf("status 0x%02x, %0d cycles", value, taken));
    check("BIST, every reading inside its reset limit: no flag", value[BIST_DONE] && !value[BIST_FAIL],
          $sformatf("status 0x%02x", value));
    check("BIST sets monitor done", value[MONITOR_DONE]);
    read_reg(WINDOW, value);
    check("BIST leaves the window register", value == 8'h08, $sformatf("0x%02x", value));
    begin
      int freq_dev, duty_max, qerr_max, freq_dev0, duty_max0, qerr_max0;
      logic [7:0] lo, hi;
      read_reg(FREQ_LO, lo); read_reg(FREQ_HI, hi);
      check("BIST counts over 32 cycles, not the window register's 256", {hi, lo} >= 127 && {hi, lo} <= 129,
            $sformatf("%0d", {hi, lo}));
      bist_readings(8'h08, freq_dev0, duty_max0, qerr_max0);
      check("BIST readings in lock", freq_dev0 <= 1 && duty_max0 <= 1 && qerr_max0 <= 2,
            $sformatf("|freq - 128| %0d, |duty| %0d, |qerr| %0d codes", freq_dev0, duty_max0, qerr_max0));

      // every limit at its reading: no flag
      write_reg(LIM_FREQ, 8'(freq_dev0));
      write_reg(LIM_DUTY, 8'(duty_max0));
      write_reg(LIM_QERR, 8'(qerr_max0));
      run_bist(2000, value, taken);
      bist_readings(8'h08, freq_dev, duty_max, qerr_max);
      check("BIST, every limit at its reading: no flag", value[BIST_DONE] && !value[BIST_FAIL]
            && freq_dev == freq_dev0 && duty_max == duty_max0 && qerr_max == qerr_max0,
            $sformatf("status 0x%02x, limits %0d, %0d, %0d", value, freq_dev0, duty_max0, qerr_max0));
      write_reg(LIM_FREQ, 8'd2);
      write_reg(LIM_DUTY, 8'd7);
      write_reg(LIM_QERR, 8'd4);

      // each output's duty in turn 2.58% off 50%, 9.3 steps, the sign alternating
      for (int k = 0; k < 4; k++) begin
        real off;
        off = (k % 2 == 0 ? 1.0 : -1.0) * 9.3 / 360.0;
        case (k)
          0: quad.duty_i  = 0.5 + off;
          1: quad.duty_q  = 0.5 + off;
          2: quad.duty_ib = 0.5 + off;
          3: quad.duty_qb = 0.5 + off;
        endcase
        run_bist(2000, value, taken);
        write_reg(WINDOW, {2'b00, 2'(k), 4'h8});
        read_reg(DUTY, value2);
        bist_readings(8'h08, freq_dev, duty_max, qerr_max);
        check($sformatf("BIST, duty of %s past lim_duty 7: flag", output_name(k)),
              value[BIST_DONE] && value[BIST_FAIL] && magnitude(value2) > 7 && duty_max == magnitude(value2)
              && freq_dev <= 2 && qerr_max <= 4,
              $sformatf("status 0x%02x, duty %0d, |freq - 128| %0d, |qerr| %0d", value, $signed(value2), freq_dev, qerr_max));
        if (k == 3) begin
          // the limit at the reading, then one step under it
          write_reg(LIM_DUTY, 8'(duty_max));
          run_bist(2000, value, taken);
          check("BIST, lim_duty at the duty's reading: no flag", value[BIST_DONE] && !value[BIST_FAIL],
                $sformatf("status 0x%02x, limit %0d", value, duty_max));
          write_reg(LIM_DUTY, 8'(duty_max - 1));
          run_bist(2000, value, taken);
          check("BIST, lim_duty one step under the reading: flag", value[BIST_DONE] && value[BIST_FAIL],
                $sformatf("status 0x%02x, limit %0d", value, duty_max - 1));
          write_reg(LIM_DUTY, 8'd7);
        end
        quad.duty_i  = 0.5;
        quad.duty_q  = 0.5;
        quad.duty_ib = 0.5;
        quad.duty_qb = 0.5;
      end

      // each pair's skew in turn 3.3 deg past its trim, about 7 steps
      for (int k = 0; k < 2; k++) begin
        logic [7:0] code;
        if (k == 0) quad.skew_q  = quad.skew_q + 3.3;
        else        quad.skew_qb = quad.skew_qb - 3.3;
        run_bist(2000, value, taken);
        write_reg(WINDOW, {1'b0, 1'(k), 2'b00, 4'h8});
        read_reg(QERR, code);
        bist_readings(8'h08, freq_dev, duty_max, qerr_max);
        check($sformatf("BIST, qerr of %s past lim_qerr 4: flag", pair_name(k)),
              value[BIST_DONE] && value[BIST_FAIL] && magnitude(code) > 4 && qerr_max == magnitude(code)
              && (k == 0 ? $signed(code) > 0 : $signed(code) < 0) && freq_dev <= 2 && duty_max <= 7,
              $sformatf("status 0x%02x, qerr %0d, |freq - 128| %0d, |duty| %0d", value, $signed(code), freq_dev, duty_max));
        write_reg(LIM_QERR, 8'(qerr_max));
        run_bist(2000, value, taken);
        check($sformatf("BIST, lim_qerr at the qerr of %s: no flag", pair_name(k)),
              value[BIST_DONE] && !value[BIST_FAIL], $sformatf("status 0x%02x, limit %0d", value, qerr_max));
        write_reg(LIM_QERR, 8'(qerr_max - 1));
        run_bist(2000, value, taken);
        check($sformatf("BIST, lim_qerr one step under the qerr of %s: flag", pair_name(k)),
              value[BIST_DONE] && value[BIST_FAIL], $sformatf("status 0x%02x, limit %0d", value, qerr_max - 1));
        write_reg(LIM_QERR, 8'd4);
        if (k == 0) quad.skew_q  = quad.skew_q - 3.3;
        else        quad.skew_qb = quad.skew_qb + 3.3;
      end

      // the loop opened in lock (no correction from the pump) and the
      // oscillator 3% slow: ld held clean keeps the sequencer in DONE, and
      // the /4 count falls to about 124
      loop.ld_stuck0 = 1;
      loop.ki = 0.0;
      loop.beta = 0.0;
      loop.shift = 0.0;
      loop.f_scale = 0.97;
      cycles(40);
      run_bist(2000, value, taken);
      bist_readings(8'h08, freq_dev, duty_max, qerr_max);
      read_reg(FREQ_LO, lo); read_reg(FREQ_HI, hi);
      check("BIST, loop open, oscillator 3% slow, count past lim_freq 2: flag",
            value[BIST_DONE] && value[BIST_FAIL] && {hi, lo} < 128 && freq_dev > 2 && duty_max <= 7 && qerr_max <= 4,
            $sformatf("status 0x%02x, count %0d, |duty| %0d, |qerr| %0d", value, {hi, lo}, duty_max, qerr_max));
      write_reg(LIM_FREQ, 8'(freq_dev));
      run_bist(2000, value, taken);
      read_reg(FREQ_LO, lo); read_reg(FREQ_HI, hi);
      check("BIST, lim_freq at the count's distance from 128: no flag",
            value[BIST_DONE] && !value[BIST_FAIL] && 128 - {hi, lo} == freq_dev,
            $sformatf("status 0x%02x, count %0d, limit %0d", value, {hi, lo}, freq_dev));
      write_reg(LIM_FREQ, 8'(freq_dev - 1));
      run_bist(2000, value, taken);
      check("BIST, lim_freq one count under: flag", value[BIST_DONE] && value[BIST_FAIL],
            $sformatf("status 0x%02x, limit %0d", value, freq_dev - 1));
      write_reg(LIM_FREQ, 8'd2);
      loop.ki = 5.0e-5;
      loop.beta = 0.3;
      loop.f_scale = 1.0;
      loop.ld_stuck0 = 0;
      read_reg(WINDOW, value);
      check("window register kept through every BIST", value == 8'h08, $sformatf("0x%02x", value));
      check("no decision before settling in the BIST cases", quad.early == 0, $sformatf("%0d early", quad.early));
    end

    // a restart cuts a BIST short: it waits and runs again once the sequencer rests
    nominal();
    restart_chip();
    wait_lock(3000, taken);
    wait_trim(4000, taken);
    write_reg(CTRL, 8'h21);
    cycles(100);
    write_reg(CTRL, 8'h03);
    cycles(2);
    read_reg(STATUS, value);
    check("BIST cut short by a restart is not done", !value[BIST_DONE], $sformatf("status 0x%02x", value));
    taken = 0;
    while (!value[BIST_DONE] && taken < 6000) begin tick(); taken = taken + 1; read_reg(STATUS, value); end
    read_reg(STATUS, value2);
    check("BIST runs again after the restart, in lock", value[BIST_DONE] && !value[BIST_FAIL] && value[TRIM_DONE],
          $sformatf("status 0x%02x, %0d cycles", value, taken));

    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  // a hung bench counts as a failure
  initial begin
    #3.0e9;
    $display("check %-44s FAIL", "bench finished in time");
    $display("logic.failures = %0d", failures + 1);
    $finish;
  end

endmodule
