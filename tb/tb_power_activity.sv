// The controller in lock at 312.5 MHz, for the power bench's switching activity.
// It runs from reset through the band search, lock and the I/Q trim in the
// behavioural loop of the logic bench, waits until the trim is done, and then
// writes a VCD of the controller alone over WINDOW reference cycles. The power
// bench compiles it against the synthesised netlist, so that every net of the
// VCD is a net of the netlist that OpenSTA reads.
`timescale 1ps/1fs

module tb_power_activity;

  // reference cycles written to the VCD, and the limits of each wait
  localparam int WINDOW      = 64;
  localparam int SETTLE      = 16;
  localparam int LOCK_LIMIT  = 4000;
  localparam int TRIM_LIMIT  = 8000;
  localparam real REF_PERIOD = 3200.0;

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

  localparam logic [3:0] STATUS = 4'h2;
  localparam int TRIM_DONE = 2;

  string      vcd;
  logic [7:0] status;
  int         taken;
  real        t_start;

  task automatic tick();
    @(posedge clk_ref);
    #10;
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";
    loop.ref_period = REF_PERIOD;
    quad.ref_period = REF_PERIOD;

    rst_n = 0;
    #20000;
    @(negedge clk_ref);
    rst_n = 1;

    taken = 0;
    while (!lock && taken < LOCK_LIMIT) begin tick(); taken = taken + 1; end
    if (!lock) begin
      $display("power_activity: no lock within %0d reference cycles", LOCK_LIMIT);
      $finish;
    end

    taken = 0;
    reg_addr = STATUS;
    #1 status = reg_rdata;
    while (!status[TRIM_DONE] && taken < TRIM_LIMIT) begin
      tick();
      taken = taken + 1;
      status = reg_rdata;
    end
    if (!status[TRIM_DONE] || !lock) begin
      $display("power_activity: trim not done in lock within %0d reference cycles (status 0x%02x)",
               TRIM_LIMIT, status);
      $finish;
    end
    repeat (SETTLE) tick();

    // the window starts on a reference edge
    @(posedge clk_ref);
    t_start = $realtime;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    // the VCD ends at the window's last edge, where the run stops
    repeat (WINDOW) @(posedge clk_ref);
    if (!lock) begin
      $display("power_activity: lock lost in the window");
      $finish;
    end
    // the outputs as the controller holds them in lock, for the pins of the top level
    $display({"power_activity: levels bias_en=%0d ring_en=%0d preset=%0d cp_en=%0d band=%0d icp=%0d ",
              "trim_q=%0d trim_qb=%0d sel=%0d pol=%0d swap=%0d cmp_clk=%0d ladder=%0d lock=%0d"},
             bias_en, ring_en, preset, cp_en, band, icp, trim_q, trim_qb, sel, pol, swap, cmp_clk, ladder, lock);
    $display("power_activity: window %0d cycles from %.1f to %.1f ns", WINDOW, t_start / 1000.0,
             $realtime / 1000.0);
    $finish;
  end

endmodule
