osc: oscillator bands, pushing, preset and start-up

.include $ROOT/design/vco.spice

* case parameters, set by alterparam
.param vc=0.2 b0=0 b1=0 b2=0 vsup={vdd}
* supplies, bits and bias enable: held (ramp=0) or rising from zero (ramp=1)
.param ramp=0 tramp=100n
* ring enable input, in units of vsup: ren0 until ten, ren1 20 ps later
.param ren0=1 ren1=1 ten=1
* ring nodes at the start: off the metastable point, or all at vss
.param icp0=0.3 icq=0.15
* the corner's vdd, for the .control block
.csparam vnom={vdd}

* circuit: the start bench (benches/start.py) runs these lines, up to the end mark
* enables, supplies and vctrl
Vbias_in bias_in 0 pwl(0 {(1-ramp)*vsup} {tramp} {vsup})
Vring_in ring_in 0 pwl(0 {ren0*vsup} {ten} {ren0*vsup} {ten+20p} {ren1*vsup})
* the ring's supply apart, so that its current reads alone
Vsup vdd 0 pwl(0 {(1-ramp)*vsup} {tramp} {vsup})
Vring_sup vddr 0 pwl(0 {(1-ramp)*vsup} {tramp} {vsup})
* vctrl through the filter's order of resistance
Vctl vset 0 {vc}
Rctl vset vctrl 10k
Cw_vctrl vctrl 0 {cwire}

* control bits and enables through kit buffers
Vbit0 bit0 0 pwl(0 {(1-ramp)*b0*vsup} {tramp} {b0*vsup})
Vbit1 bit1 0 pwl(0 {(1-ramp)*b1*vsup} {tramp} {b1*vsup})
Vbit2 bit2 0 pwl(0 {(1-ramp)*b2*vsup} {tramp} {b2*vsup})
xbuf_b0 0 vdd bit0 band0 BUFx2_ASAP7_75t_R
xbuf_b1 0 vdd bit1 band1 BUFx2_ASAP7_75t_R
xbuf_b2 0 vdd bit2 band2 BUFx2_ASAP7_75t_R
xbuf_bias 0 vdd bias_in bias_en BUFx2_ASAP7_75t_R
xbuf_ring 0 vdd ring_in ring_en BUFx2_ASAP7_75t_R

* bias and oscillator, with ammeters on the two bias currents
xbias bias_en icp ivco vpreset vdd 0 bias
Vicp ibias_cp icp 0
Vivco ibias_vco ivco 0
xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vddr 0 vco

* the pump's reference input, as the bias sees it
NPR1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8
NPR2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8
NPR3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8
Cw_vpreset vpreset 0 {cwire}

* phase buffers at mid-scale trim, each into 20 fF
Vtrim_lo trim_lo_in 0 0
Vtrim_hi trim_hi_in 0 pwl(0 {(1-ramp)*vsup} {tramp} {vsup})
xbuf_t0 0 vdd trim_lo_in trim_lo BUFx2_ASAP7_75t_R
xbuf_t4 0 vdd trim_hi_in trim_hi BUFx2_ASAP7_75t_R
xpb_p0 p0 out_p0 trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf
Cload_p0 out_p0 0 20f
xpb_p90 p90 out_p90 trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf
Cload_p90 out_p90 0 20f
xpb_p180 p180 out_p180 trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf
Cload_p180 out_p180 0 20f
xpb_p270 p270 out_p270 trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf
Cload_p270 out_p270 0 20f

* the ring's start: p0 high, p180 low and the quadrature pair between, or
* every node at vss for power_up and startup
.ic v(p0)={icp0} v(p180)=0 v(p90)={icq} v(p270)={icq}

* Sparse, not KLU: under KLU the first band's operating point fails (gmin and
* source stepping both, singular at device thermal nodes in the bias block and
* its enable buffer), where Sparse converges by gmin stepping. abstol is
* 100 pA from the project's [spice] options. Steps: the frequency runs at 52
* a cycle of the fastest the ring can run there (the post checks 50), start-up
* at 2.5 ps, 100 ps on the ramp.
* rshunt: 1 TOhm from every node to ground, 0.7 pA at vdd, under a
* thousandth of the smallest leakage here; without it the operating point of
* band 2 at vdd - 0.2 V failed (gmin and source stepping) once the redrawn
* leaves listed their devices in another order (tt, 22 Dec 2026).
.option method=trap rshunt=1e12
* end of circuit
.save v(p0) v(p180) v(p90) v(xvco.vring) i(vring_sup) i(vicp) i(vivco) v(vpreset) v(xbias.ng)

.control
set num_threads=1
* Vectors made before the first run live in the const plot, which every later
* run's plot sees; one made after a run lives in that run's plot alone. No
* vector takes a node's name, which reads as the node's voltage in a run's plot.
let vlow = 0.2
let vhigh = vnom - 0.2
let window = vhigh - vlow
let tnom = $temp
let flow = vector(8)
let fhigh = vector(8)
let level = vector(8)
let b0 = 0
let b1 = 0
let b2 = 0
let vc = vlow
let vs = vnom
let tc = tnom
let tend = 0
let vpre = 0
let best = -1
let vbest = 0
let slow = 0
* frequency-only runs: 52 steps a cycle of the fastest the ring can run there
let per_cycle = 52
let tstep = 2.5e-12
let prev = 0

* bands: each at both ends of the window
foreach band 0 1 2 3 4 5 6 7
  let b0 = $band - 2*floor($band/2)
  let b1 = floor($band/2) - 2*floor($band/4)
  let b2 = floor($band/4)
  foreach side 0 1
    let vc = vlow*(1 - $side) + vhigh*$side
    * band 0 is the fastest, at 2.5 ps; each other band at the step of the band above it
    let tstep = 2.5e-12
    if $band gt 0
      let prev = $band - 1
      let tstep = 1/(per_cycle*flow[prev])
      if $side eq 1
        let tstep = 1/(per_cycle*fhigh[prev])
      end
    end
    alterparam b0=$&b0
    alterparam b1=$&b1
    alterparam b2=$&b2
    alterparam vc=$&vc
    alterparam vsup=$&vnom
    reset
    tran $&tstep 2.4n 0 $&tstep
    wrdata bands_{$band}_{$side}.txt v(p0) v(p180) v(p90) v(xvco.vring) i(vring_sup) i(vicp) i(vivco) v(vpreset)
    * frequency from the rising crossings of p0 - p180 after 0.7 ns
    let n = length(time)
    let d = v(p0) - v(p180)
    let d0 = d[0,n-2]
    let d1 = d[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let up = (d0 lt 0) and (d1 ge 0) and (t0 ge 0.7n)
    let tx = t0 + (0 - d0)/(d1 - d0 + (d1 eq d0))*(t1 - t0)
    let count = floor(mean(up)*length(up) + 0.5)
    let f = (count - 1)/(vecmax(tx*up) - vecmin(tx*up + (1 - up)))
    * vpreset: the mean after 0.7 ns
    let k0 = n - floor(mean(time ge 0.7n)*n + 0.5)
    let lev = mean(v(vpreset)[k0,n-1])
    if $side eq 0
      let flow[$band] = f
      let level[$band] = lev
    else
      let fhigh[$band] = f
    end
    let tend = time[n-1]
    echo "band $band at vctrl $&vc V: $&f Hz, run to $&tend s at a $&tstep s step"
  end
end

* vpreset: the median of the eight bands' levels
let sorted = level
let i = 0
while i < 7
  let j = 0
  while j < 7 - i
    if sorted[j] gt sorted[j+1]
      let swap = sorted[j]
      let sorted[j] = sorted[j+1]
      let sorted[j+1] = swap
    end
    let j = j + 1
  end
  let i = i + 1
end
let vpre = (sorted[3] + sorted[4])/2

* push: the band that holds 5 GHz nearest the window's centre, the first of equals
let b = 0
while b < 8
  if flow[b] le 5e9 and fhigh[b] ge 5e9
    let v = vlow + (5e9 - flow[b])/(fhigh[b] - flow[b])*window
    if best lt 0 or abs(v - vlow - window/2) lt abs(vbest - vlow - window/2)
      let best = b
      let vbest = v
    end
  end
  let b = b + 1
end
if best ge 0
  echo "push case: band $&best at vctrl $&vbest V"
  let b0 = best - 2*floor(best/2)
  let b1 = floor(best/2) - 2*floor(best/4)
  let b2 = floor(best/4)
  * 5 GHz, and 1% over for the supply step
  let tstep = 1/(per_cycle*5.05e9)
  foreach dv 0 0.01 -0.01
    let vs = vnom + $dv
    alterparam b0=$&b0
    alterparam b1=$&b1
    alterparam b2=$&b2
    alterparam vc=$&vbest
    alterparam vsup=$&vs
    reset
    tran $&tstep 2.4n 0 $&tstep
    wrdata push_{$dv}.txt v(p0) v(p180) v(p90) v(xvco.vring) i(vring_sup) i(vicp) i(vivco) v(vpreset)
    let tend = time[length(time)-1]
    echo "push at vdd $&vs V: run to $&tend s"
  end
else
  echo "push case: none, no band holds 5 GHz"
end

* preset: the slowest band at vctrl = vpreset, the first of equals
let b = 1
while b < 8
  if flow[b] lt flow[slow]
    let slow = b
  end
  let b = b + 1
end
if vpre ge vlow and vpre le vhigh
  echo "preset case: band $&slow at vctrl $&vpre V"
  let b0 = slow - 2*floor(slow/2)
  let b1 = floor(slow/2) - 2*floor(slow/4)
  let b2 = floor(slow/4)
  * the band's own top, which is faster than vpreset gives it, supply and temperature steps included
  let tstep = 1/(per_cycle*fhigh[slow])
  foreach dv 0 0.01 -0.01
    let vs = vnom + $dv
    alterparam b0=$&b0
    alterparam b1=$&b1
    alterparam b2=$&b2
    alterparam vc=$&vpre
    alterparam vsup=$&vs
    reset
    tran $&tstep 2.4n 0 $&tstep
    wrdata preset_vdd_{$dv}.txt v(p0) v(p180) v(p90) v(xvco.vring) i(vring_sup) i(vicp) i(vivco) v(vpreset)
    let tend = time[length(time)-1]
    echo "preset at vdd $&vs V: run to $&tend s"
  end
  foreach dt 5 -5
    let tc = tnom + $dt
    alterparam vsup=$&vnom
    reset
    * reset restores the corner's temperature, so the step follows it
    option temp=$&tc
    tran $&tstep 2.4n 0 $&tstep
    wrdata preset_temp_{$dt}.txt v(p0) v(p180) v(p90) v(xvco.vring) i(vring_sup) i(vicp) i(vivco) v(vpreset)
    let tend = time[length(time)-1]
    echo "preset at $&tc C: run to $&tend s"
  end
else
  echo "preset case: none, vpreset $&vpre V lies outside the window"
end

* power_up: vdd, the bits and the bias enable ramp from zero; ring held off
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam vc=0.2
alterparam vsup=$&vnom
alterparam ramp=1
alterparam ren0=0
alterparam ren1=0
alterparam icp0=0
alterparam icq=0
reset
tran 100p 110n 0 100p uic
wrdata power_up.txt v(xbias.ng) i(vicp) v(vpreset)
let tend = time[length(time)-1]
echo "power_up: run to $&tend s"

* startup: the ring enabled at 0.3 ns, every ring node at vss
alterparam ramp=0
alterparam ren1=1
alterparam ten=0.3n
reset
tran 2.5p 4n 0 2.5p
wrdata startup.txt v(p0) v(p180) v(p90) v(xvco.vring) i(vring_sup) i(vicp) i(vivco) v(vpreset)
let tend = time[length(time)-1]
echo "startup: run to $&tend s"

rusage everything
.endc
.end
