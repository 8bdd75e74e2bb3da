rtl/reset_sync.sv
rtl/sync2.sv
rtl/freq_count.sv
rtl/lock_detect.sv
rtl/watchdog.sv
rtl/band_search.sv
rtl/chop_search.sv
rtl/quad_trim.sv
rtl/monitor.sv
rtl/bist.sv
rtl/regs.sv
rtl/startup.sv
rtl/qclk_ctrl.sv
