pfd_window: pfd lock window and pulse overlap

.param per=3.2n edge=25p h={edge/2}
* 29 reference cycles and a period to end
.csparam stop={30*per}

* ramp the supply from zero and skip the op, which gmin and source stepping cannot find at ff_cold
vdd vdd 0 pwl(0 0 300p {vdd})
vss vss 0 0

* ref and fb sources: inverted square waves, 25 ps edges, since the driver
* inverter flips them; the pin's rising edge k lands where the source falls,
* at k*per for ref and k*per plus the lateness for fb
vrefsrc refsrc 0 pulse({vdd} 0 {per-h} {edge} {edge} {per/2-edge} {per} 29)
vfbsrc fbsrc 0 pwl(0 {vdd}
* warm-up at zero
+ {1*per-h} {vdd} {1*per+h} 0 {1.5*per-h} 0 {1.5*per+h} {vdd}
+ {2*per-h} {vdd} {2*per+h} 0 {2.5*per-h} 0 {2.5*per+h} {vdd}
* fb late by 20 ps
+ {3*per+20p-h} {vdd} {3*per+20p+h} 0 {3.5*per+20p-h} 0 {3.5*per+20p+h} {vdd}
+ {4*per+20p-h} {vdd} {4*per+20p+h} 0 {4.5*per+20p-h} 0 {4.5*per+20p+h} {vdd}
* 40 ps
+ {5*per+40p-h} {vdd} {5*per+40p+h} 0 {5.5*per+40p-h} 0 {5.5*per+40p+h} {vdd}
+ {6*per+40p-h} {vdd} {6*per+40p+h} 0 {6.5*per+40p-h} 0 {6.5*per+40p+h} {vdd}
* 60 ps
+ {7*per+60p-h} {vdd} {7*per+60p+h} 0 {7.5*per+60p-h} 0 {7.5*per+60p+h} {vdd}
+ {8*per+60p-h} {vdd} {8*per+60p+h} 0 {8.5*per+60p-h} 0 {8.5*per+60p+h} {vdd}
* 80 ps
+ {9*per+80p-h} {vdd} {9*per+80p+h} 0 {9.5*per+80p-h} 0 {9.5*per+80p+h} {vdd}
+ {10*per+80p-h} {vdd} {10*per+80p+h} 0 {10.5*per+80p-h} 0 {10.5*per+80p+h} {vdd}
* 100 ps
+ {11*per+100p-h} {vdd} {11*per+100p+h} 0 {11.5*per+100p-h} 0 {11.5*per+100p+h} {vdd}
+ {12*per+100p-h} {vdd} {12*per+100p+h} 0 {12.5*per+100p-h} 0 {12.5*per+100p+h} {vdd}
* 200 ps
+ {13*per+200p-h} {vdd} {13*per+200p+h} 0 {13.5*per+200p-h} 0 {13.5*per+200p+h} {vdd}
+ {14*per+200p-h} {vdd} {14*per+200p+h} 0 {14.5*per+200p-h} 0 {14.5*per+200p+h} {vdd}
* zero
+ {15*per-h} {vdd} {15*per+h} 0 {15.5*per-h} 0 {15.5*per+h} {vdd}
+ {16*per-h} {vdd} {16*per+h} 0 {16.5*per-h} 0 {16.5*per+h} {vdd}
* fb early by 20 ps
+ {17*per-20p-h} {vdd} {17*per-20p+h} 0 {17.5*per-20p-h} 0 {17.5*per-20p+h} {vdd}
+ {18*per-20p-h} {vdd} {18*per-20p+h} 0 {18.5*per-20p-h} 0 {18.5*per-20p+h} {vdd}
* 40 ps
+ {19*per-40p-h} {vdd} {19*per-40p+h} 0 {19.5*per-40p-h} 0 {19.5*per-40p+h} {vdd}
+ {20*per-40p-h} {vdd} {20*per-40p+h} 0 {20.5*per-40p-h} 0 {20.5*per-40p+h} {vdd}
* 60 ps
+ {21*per-60p-h} {vdd} {21*per-60p+h} 0 {21.5*per-60p-h} 0 {21.5*per-60p+h} {vdd}
+ {22*per-60p-h} {vdd} {22*per-60p+h} 0 {22.5*per-60p-h} 0 {22.5*per-60p+h} {vdd}
* 80 ps
+ {23*per-80p-h} {vdd} {23*per-80p+h} 0 {23.5*per-80p-h} 0 {23.5*per-80p+h} {vdd}
+ {24*per-80p-h} {vdd} {24*per-80p+h} 0 {24.5*per-80p-h} 0 {24.5*per-80p+h} {vdd}
* 100 ps
+ {25*per-100p-h} {vdd} {25*per-100p+h} 0 {25.5*per-100p-h} 0 {25.5*per-100p+h} {vdd}
+ {26*per-100p-h} {vdd} {26*per-100p+h} 0 {26.5*per-100p-h} 0 {26.5*per-100p+h} {vdd}
* 200 ps
+ {27*per-200p-h} {vdd} {27*per-200p+h} 0 {27.5*per-200p-h} 0 {27.5*per-200p+h} {vdd}
+ {28*per-200p-h} {vdd} {28*per-200p+h} 0 {28.5*per-200p-h} 0 {28.5*per-200p+h} {vdd}
* a last cycle at zero
+ {29*per-h} {vdd} {29*per+h} 0 {29.5*per-h} 0 {29.5*per+h} {vdd})

* sources reach the pfd through a resistor and a kit inverter
rref refsrc refg 1k
rfb fbsrc fbg 1k
xdrvref vss vdd refg ref INVx1_ASAP7_75t_R
xdrvfb vss vdd fbg fb INVx1_ASAP7_75t_R

xdut ref fb up upb dn dnb ld vdd vss pfd

* next stages: the pump on a held control node, and a flop input on ld
xpump up upb dn dnb ibias vctrl en code0 code0 vdd vss cpump
vctrl vctrl 0 {vdd/2}
* stands in for the bias block, which sinks 10 uA from ibias
ibias ibias 0 10u
xen vss vdd vdd en BUFx2_ASAP7_75t_R
* Icp code 0
xcode vss vdd vss code0 BUFx2_ASAP7_75t_R
xload vss vdd ld ldb INVx1_ASAP7_75t_R

* a 4 ps step limit: the kit cells' parasitic nets stall trap at 5 ps and more
.option method=trap klu
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(ld)
.tran 4p {30*per} 0 4p uic
.control
set num_threads=1
run
wrdata pfd_window.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(ld)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything
.endc
.end
