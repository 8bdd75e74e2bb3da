div: divider ratio and speed

.include $ROOT/design/divider.spice

.param fin=4e9 tper={1/fin} edge=15p

* supplies, the divider on its own
vbench vbench 0 {vdd}
vdiv vdd_div 0 {vdd}
vload vload 0 {vdd}

* clock through a 100 Ohm source and a kit inverter pair
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {tper/2 - edge} {tper})
rsrc src drive {100*rscale}
xdrv1 0 vbench drive clkb INVx2_ASAP7_75t_R
xdrv2 0 vbench clkb clk INVx2_ASAP7_75t_R
cw1 drive 0 {cwire}
cw2 clkb 0 {cwire}
cw3 clk 0 {cwire}

xdiv clk fb div4 vdd_div 0 divider

* fb load, a PFD flop clock and an inverter
xtie 0 vload vload high BUFx2_ASAP7_75t_R
xpfd 0 vload fb high high high pfdqn DFFASRHQNx1_ASAP7_75t_R
xfbinv 0 vload fb fbn INVx1_ASAP7_75t_R

* div4 load, the counter synchroniser clock
xsync 0 vload div4 syncqn syncqn DFFHQNx1_ASAP7_75t_R

.option method=trap klu

.control
set num_threads=1
* Each run starts from zero (uic), because the dynamic nodes give the
* operating point no unique solution and Newton fails on it. Trap at 50
* steps a cycle stops with a too-small timestep at ff_cold in the kit flop
* parasitics, so the step is a hundredth of a cycle, and the greatest step
* the same.

* 4 GHz, 42 cycles
let stop = 10.5n
tran 2.5p $&stop 0 2.5p uic
let reached = time[length(time) - 1]
echo "div_f4 ran to $&reached s of $&stop s"
rusage time
wrdata div_f4.dat v(clk) v(fb) v(div4) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.x4.state) i(vdiv)

* 5 GHz, 42 cycles
alterparam fin=5e9
reset
let stop = 8.4n
tran 2p $&stop 0 2p uic
let reached = time[length(time) - 1]
echo "div_f5 ran to $&reached s of $&stop s"
rusage time
wrdata div_f5.dat v(clk) v(fb) v(div4) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.x4.state) i(vdiv)

* 6 GHz, 42 cycles
alterparam fin=6e9
reset
let stop = 7n
tran 1.667p $&stop 0 1.667p uic
let reached = time[length(time) - 1]
echo "div_f6 ran to $&reached s of $&stop s"
rusage time
wrdata div_f6.dat v(clk) v(fb) v(div4) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.x4.state) i(vdiv)

rusage everything
.endc
.end
