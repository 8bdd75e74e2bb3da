cp_transfer: charge pump transfer

.param per=3.2n edge=25p block={33*per}
.csparam stop={3*block}

vdd vdd 0 pwl(0 0 300p {vdd})
vss vss 0 0

* fb lateness in ps, stepped a quarter period after a reference edge; zero
* lateness for eight cycles from each level's start, so that Q(0) comes from a
* settled cycle (two cycles of a point differed by 0.24 fC at ss_hot after four)
vdt dt 0 pwl(0 0
+ {8.25*per} 0 {8.26*per} 2 {10.25*per} 2 {10.26*per} -2
+ {12.25*per} -2 {12.26*per} 5 {14.25*per} 5 {14.26*per} -5
+ {16.25*per} -5 {16.26*per} 10 {18.25*per} 10 {18.26*per} -10
+ {20.25*per} -10 {20.26*per} 20 {22.25*per} 20 {22.26*per} -20
+ {24.25*per} -20 {24.26*per} 50 {26.25*per} 50 {26.26*per} -50
+ {28.25*per} -50 {28.26*per} 100 {30.25*per} 100 {30.26*per} -100
+ {32.25*per} -100 {32.26*per} 0 {block} 0) r=0

* circuit
* ref and fb sources: low from each edge for half a period, 25 ps ramps
.func sq(x) {vdd*(x < edge/per ? 1 - x*per/edge : x < 0.5 ? 0 : x < 0.5 + edge/per ? (x - 0.5)*per/edge : 1)}
bref refsrc 0 v = sq(time/per - floor(time/per))
bfb fbsrc 0 v = sq((time - v(dt)*1p)/per - floor((time - v(dt)*1p)/per))

* each reaches the pfd through 1 kOhm and a kit inverter
rref refsrc refg 1k
rfb fbsrc fbg 1k
xdrvref vss vdd refg ref INVx1_ASAP7_75t_R
xdrvfb vss vdd fbg fb INVx1_ASAP7_75t_R

xpfd ref fb up upb dn dnb ld vdd vss pfd
xpump up upb dn dnb ibias_cp vctrl cp_en cp_icp0 cp_icp1 vdd vss cpump
xbias bias_en ibias_cp ibias_vco vpreset vdd vss bias
xben vss vdd vdd bias_en BUFx2_ASAP7_75t_R
xcpen vss vdd vdd cp_en BUFx2_ASAP7_75t_R
* Icp code 0
xicp0 vss vdd vss cp_icp0 BUFx2_ASAP7_75t_R
xicp1 vss vdd vss cp_icp1 BUFx2_ASAP7_75t_R
xld vss vdd ld ldb INVx1_ASAP7_75t_R
* ring_tune's mirror input, as the bias sees it
rmirror ibias_vco vdd 24k
* end of circuit

* vctrl held at each level for one block
vctl vctrl 0 pwl(0 0.2 {block - 0.5*per} 0.2 {block - 0.3*per} {vdd/2}
+ {2*block - 0.5*per} {vdd/2} {2*block - 0.3*per} {vdd - 0.2})

.option method=trap klu
.save v(ref) v(fb) i(vctl) v(vctrl)
.tran 3p {3*block} 0 3p uic
.control
set num_threads=1
run
wrdata cp_transfer.txt v(ref) v(fb) i(vctl) v(vctrl)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything
.endc
.end
