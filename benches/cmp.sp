cmp: chopped comparator decisions

.param per=3.2n first=1n settle=0.8n ramp=50p
.csparam per={per}
.csparam first={first}
.csparam settle={settle}
.csparam ramp={ramp}
.csparam vcommon={vdd/2}
.csparam vsupply={vdd}

* Ramp the supplies from zero and skip the operating point, because Newton
* meets singular matrices on the kit cells' internal nodes there.
Vdd vdd 0 pwl(0 0 500p {vdd})
Vdrive drive 0 pwl(0 0 500p {vdd})

* clock and swap through kit buffers
Vclk clock_source 0 sin({vdd/2} {vdd/2} 312.5meg 200p 0 -90)
Rclk clock_source clock_drive 100
xclock 0 drive clock_drive clk BUFx2_ASAP7_75t_R
Vswap swap_source 0 pwl(0 0)             $ steps set in the control block
Rswap swap_source swap_drive 100
xswap 0 drive swap_drive swap BUFx2_ASAP7_75t_R

* inputs through source resistance: the ladder's string and select tree
* (estimate), and the detector's output
Vplus plus_source 0 pwl(0 {vdd/2})       $ steps set in the control block
Rplus plus_source inp 25k
Vminus minus_source 0 pwl(0 {vdd/2})     $ steps set in the control block
Rminus minus_source inn 5k

xdut inp inn swap clk out vdd 0 chop_cmp
.ic v(out)=0

* next stage
xload 0 drive out load INVx1_ASAP7_75t_R

.option method=trap klu

.control
set num_threads=1

* the decisions, in mV, and the swap state of each
let n = 94
let mv = vector(n)
let swapped = vector(n)
let k = 0
foreach s 0 1
  foreach d 10 -10
    let mv[k] = $d
    let swapped[k] = $s
    echo "decision $&k warm swap $s difference $d mV"
    let k = k + 1
  end
  foreach d 0.5 1 2 5 10
    repeat 2
      foreach sign 1 -1
        let mv[k] = $sign*$d
        let swapped[k] = $s
        let value = mv[k]
        echo "decision $&k sweep swap $s difference $&value mV"
        let k = k + 1
      end
    end
  end
  let m = 12
  while m > 0
    foreach sign 1 -1
      let mv[k] = $sign*m*0.25
      let swapped[k] = $s
      let value = mv[k]
      echo "decision $&k offset swap $s difference $&value mV"
      let k = k + 1
    end
    let m = m - 1
  end
  let mv[k] = 0
  let swapped[k] = $s
  echo "decision $&k offset swap $s difference 0 mV"
  let k = k + 1
end
echo "decisions $&k of $&n"

* steps: decision k's value from settle after edge k - 1, with 50 ps ramps
let steps_plus = vector(4*n - 2)
let steps_minus = vector(4*n - 2)
let steps_swap = vector(4*n - 2)
let steps_plus[0] = 0
let steps_plus[1] = vcommon + mv[0]*0.5m
let steps_minus[0] = 0
let steps_minus[1] = vcommon - mv[0]*0.5m
let steps_swap[0] = 0
let steps_swap[1] = swapped[0]*vsupply
let k = 1
while k < n
  let at = first + (k - 1)*per + settle
  let i = 4*k - 2
  let steps_plus[i] = at
  let steps_plus[i + 1] = vcommon + mv[k - 1]*0.5m
  let steps_plus[i + 2] = at + ramp
  let steps_plus[i + 3] = vcommon + mv[k]*0.5m
  let steps_minus[i] = at
  let steps_minus[i + 1] = vcommon - mv[k - 1]*0.5m
  let steps_minus[i + 2] = at + ramp
  let steps_minus[i + 3] = vcommon - mv[k]*0.5m
  let steps_swap[i] = at
  let steps_swap[i + 1] = swapped[k - 1]*vsupply
  let steps_swap[i + 2] = at + ramp
  let steps_swap[i + 3] = swapped[k]*vsupply
  let k = k + 1
end
alter @vplus[pwl] = steps_plus
alter @vminus[pwl] = steps_minus
alter @vswap[pwl] = steps_swap

* Cap the step at 2 ps, because at 5 ps trap stops converging at ff_cold on
* the clock buffer input.
let stop = first + n*per
tran 1p $&stop 0 2p uic
let reached = time[length(time) - 1]
echo "cmp ran to $&reached s of $&stop s"
rusage time
wrdata cmp.dat v(clk) v(out) i(Vdd) v(inp) v(inn)

rusage everything
.endc
.end
