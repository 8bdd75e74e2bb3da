ladder: reference ladder taps and settling

.param per=3.2n hold=4n edge=20p delay=100p held=3
.csparam per={per}
.csparam hold={hold}
.csparam edge={edge}
.csparam delay={delay}
.csparam held={held}
.csparam vsupply={vdd}

* Ramp the supplies from zero and skip the operating point, because Newton
* meets singular matrices on the kit cells' internal nodes there.
Vdd vdd 0 pwl(0 0 500p {vdd})
Vcompare compare 0 pwl(0 0 500p {vdd})
Vdrive drive 0 pwl(0 0 500p {vdd})

* code bits through kit buffers; their steps are set in the control block
Vcode0 code_source0 0 pwl(0 0)
Rcode0 code_source0 code_drive0 100
xcode0 0 drive code_drive0 c0 BUFx2_ASAP7_75t_R
Vcode1 code_source1 0 pwl(0 0)
Rcode1 code_source1 code_drive1 100
xcode1 0 drive code_drive1 c1 BUFx2_ASAP7_75t_R
Vcode2 code_source2 0 pwl(0 0)
Rcode2 code_source2 code_drive2 100
xcode2 0 drive code_drive2 c2 BUFx2_ASAP7_75t_R
Vcode3 code_source3 0 pwl(0 0)
Rcode3 code_source3 code_drive3 100
xcode3 0 drive code_drive3 c3 BUFx2_ASAP7_75t_R
Vcode4 code_source4 0 pwl(0 0)
Rcode4 code_source4 code_drive4 100
xcode4 0 drive code_drive4 c4 BUFx2_ASAP7_75t_R
Vcode5 code_source5 0 pwl(0 0)
Rcode5 code_source5 code_drive5 100
xcode5 0 drive code_drive5 c5 BUFx2_ASAP7_75t_R

xdut c0 c1 c2 c3 c4 c5 vref vdd 0 ref_ladder

* comparator load, clock stopped until the clocked codes begin
Vclk clock_source 0 pulse(0 {vdd} {held*hold} {edge} {edge} {per/2 - edge} {per})
Rclk clock_source clock_drive 100
xclock 0 drive clock_drive clk BUFx2_ASAP7_75t_R
Vswap swap_source 0 0
Rswap swap_source swap_drive 100
xswap 0 drive swap_drive swap BUFx2_ASAP7_75t_R
Vminus minus_source 0 {vdd/2}
Rminus minus_source inn 5k
xcompare vref inn swap clk out compare 0 chop_cmp
.ic v(out)=0
xload 0 drive out load INVx1_ASAP7_75t_R

.option method=trap klu

.control
set num_threads=1

* the codes, the time each is applied, and the echo of each
compose codes values 0 63 0 63 0 1 62 31 32 33 16 48 15 47
let n = length(codes)
let at = vector(n)
let k = 0
while k < n
  let code = codes[k]
  if k < held
    let at[k] = k*hold
    let t0 = at[k]
    let t1 = (k + 1)*hold
    echo "step $&k code $&code from $&t0 s to $&t1 s"
  else
    let at[k] = held*hold + (k - held)*per + delay
    let t0 = at[k]
    let t1 = held*hold + (k - held + 1)*per
    echo "decision $&k code $&code from $&t0 s read at $&t1 s"
  end
  let k = k + 1
end

* each bit's steps, with 20 ps edges
foreach bit 0 1 2 3 4 5
  let steps = vector(4*n - 2)
  let steps[0] = 0
  let steps[1] = vsupply*(floor(codes[0]/2^$bit) - 2*floor(codes[0]/2^($bit + 1)))
  let k = 1
  while k < n
    let i = 4*k - 2
    let steps[i] = at[k]
    let steps[i + 1] = vsupply*(floor(codes[k - 1]/2^$bit) - 2*floor(codes[k - 1]/2^($bit + 1)))
    let steps[i + 2] = at[k] + edge
    let steps[i + 3] = vsupply*(floor(codes[k]/2^$bit) - 2*floor(codes[k]/2^($bit + 1)))
    let k = k + 1
  end
  alter vcode$bit pwl = steps
end

* Cap the step at 2 ps, because at 5 ps trap stops converging at ff_cold on
* the kit buffers.
let stop = held*hold + (n - held)*per + 0.2n
tran 1p $&stop 0 2p uic
let reached = time[length(time) - 1]
echo "ladder ran to $&reached s of $&stop s"
rusage time
wrdata ladder.dat v(vref) v(c5) i(Vdd)

rusage everything
.endc
.end
