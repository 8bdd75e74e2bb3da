// BIST replay: qclk_ctrl's BIST run on readings given from outside
//
// The monitor bench gives, a line each (tests/cases/bist_replay.txt is an
// example), a label, the /4 clock's period in ps, the duty codes of I, Q, Ib
// and Qb, the qerr codes of I/Q and Ib/Qb, and the three limits:
//
//   label period_ps duty_i duty_q duty_ib duty_qb qerr_iq qerr_ibqb lim_freq lim_duty lim_qerr
//
// For each line the controller rests in OFF (enable 0), the limits are
// written, and ctrl bit 5 starts a BIST. The monitor's own count runs over
// the BIST's window on a /4 clock of that period; the duty and qerr outputs
// of the monitor are forced to the given codes, since the chop searches need
// the detector, which this bench does not hold. The window register holds
// 0x0a (1024 cycles) throughout, so a BIST that took it would count 32 times
// too many. After the run the bench reads back status, the count, the four
// duties, the two qerrs and the window register, and prints one line:
//
//   bist LABEL done=D fail=F freq=N duty=A,B,C,D qerr=E,F lim=X,Y,Z window=W cycles=C
//
// cycles counts reference cycles from the cycle after the write of ctrl to the
// first read of BIST done; a BIST that is not done within RUN_LIMIT reference
// cycles prints done=0.
// The lines are judged by qclk/bist.py, not here.
`timescale 1ps/1fs

module tb_bist_replay;

  logic       rst_n;
  logic       reg_we = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  logic [7:0] reg_rdata;
  logic       clk_ref = 0, clk_div4 = 0, ld = 0, cmp_out = 0;
  logic       bias_en, ring_en, preset, cp_en, pol, swap, cmp_clk, lock;
  logic [2:0] band, sel;
  logic [1:0] icp;
  logic [4:0] trim_q, trim_qb;
  logic [5:0] ladder;

  qclk_ctrl dut (.*);

  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h2, FREQ_LO = 4'h5, FREQ_HI = 4'h6,
                         WINDOW = 4'h7, DUTY = 4'h8, QERR = 4'h9, LIM_FREQ = 4'ha,
                         LIM_DUTY = 4'hb, LIM_QERR = 4'hc;
  localparam logic [7:0] USER_WINDOW = 8'h0a;
  // a whole reading takes about 390 cycles at a 32-cycle window
  localparam int RUN_LIMIT = 2000;

  // the reference of the monitor bench's controller runs, 312.5 MHz
  real ref_half  = 1600.0;
  real div4_half = 400.0;

  always #(ref_half) clk_ref = ~clk_ref;
  // the /4 clock starts a quarter of its period after the reference
  initial begin
    #(div4_half / 2.0);
    forever #(div4_half) clk_div4 = ~clk_div4;
  end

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

  int         file, fields, cases;
  string      path, label;
  int         period, d0, d1, d2, d3, q0, q1, lf, ld_, lq;
  int         taken;
  logic [7:0] s, lo, hi, w, code;
  logic [7:0] duty_back[4], qerr_back[2];
  logic [31:0] duty_given = '0;
  logic [15:0] qerr_given = '0;

  // the monitor's duty and qerr outputs, from the line being run
  initial begin
    force dut.duty = duty_given;
    force dut.qerr = qerr_given;
  end

  initial begin
    if (!$value$plusargs("cases=%s", path)) begin
      $display("bist_replay: no +cases=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("bist_replay: cannot open %s", path);
      $finish;
    end

    rst_n = 0;
    #20000;
    @(negedge clk_ref);
    rst_n = 1;
    write_reg(CTRL, 8'h00);
    write_reg(WINDOW, USER_WINDOW);

    cases = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %d %d %d %d %d %d %d %d %d\n",
                       label, period, d0, d1, d2, d3, q0, q1, lf, ld_, lq);
      if (fields <= 0) continue;
      if (fields != 11) begin
        $display("bist_replay: a line has %0d fields, expected 11", fields);
        $finish;
      end
      div4_half = period / 2.0;
      duty_given = {8'(d3), 8'(d2), 8'(d1), 8'(d0)};
      qerr_given = {8'(q1), 8'(q0)};
      write_reg(LIM_FREQ, 8'(lf));
      write_reg(LIM_DUTY, 8'(ld_));
      write_reg(LIM_QERR, 8'(lq));
      write_reg(CTRL, 8'h20);
      repeat (2) @(negedge clk_ref);
      taken = 0;
      read_reg(STATUS, s);
      while (!s[7] && taken < RUN_LIMIT) begin
        @(negedge clk_ref);
        taken = taken + 1;
        read_reg(STATUS, s);
      end
      read_reg(FREQ_LO, lo);
      read_reg(FREQ_HI, hi);
      for (int k = 0; k < 4; k++) begin
        write_reg(WINDOW, {2'b00, 2'(k), USER_WINDOW[3:0]});
        read_reg(DUTY, code);
        duty_back[k] = code;
      end
      for (int k = 0; k < 2; k++) begin
        write_reg(WINDOW, {1'b0, 1'(k), 2'b00, USER_WINDOW[3:0]});
        read_reg(QERR, code);
        qerr_back[k] = code;
      end
      write_reg(WINDOW, USER_WINDOW);
      read_reg(WINDOW, w);
      $display("bist %s done=%0d fail=%0d freq=%0d duty=%0d,%0d,%0d,%0d qerr=%0d,%0d lim=%0d,%0d,%0d window=0x%02x cycles=%0d",
               label, s[7], s[5], {hi, lo},
               $signed(duty_back[0]), $signed(duty_back[1]), $signed(duty_back[2]), $signed(duty_back[3]),
               $signed(qerr_back[0]), $signed(qerr_back[1]), lf, ld_, lq, w, taken + 2);
      cases = cases + 1;
    end
    $fclose(file);
    $display("bist_replay.cases = %0d", cases);
    $finish;
  end

endmodule
