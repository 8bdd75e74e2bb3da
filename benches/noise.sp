noise: ring ISF and noise budget

.include $ROOT/design/vco.spice

* circuit: 1 the free-running ring, 2 the ring held, 3 the tune source, 4 the pump
.param circuit=1

* supplies, and the enable through a kit buffer as in the top level
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en_in 0 {vdd}
xbuf_en 0 vbench en_in en BUFx2_ASAP7_75t_R

.if (circuit <= 2)
* band bits through kit buffers, set by alter to the band under test
vb0 b0_in 0 0
vb1 b1_in 0 0
vb2 b2_in 0 0
xbuf_b0 0 vbench b0_in band0 BUFx2_ASAP7_75t_R
xbuf_b1 0 vbench b1_in band1 BUFx2_ASAP7_75t_R
xbuf_b2 0 vbench b2_in band2 BUFx2_ASAP7_75t_R

.if (circuit == 1)
* control voltage through 10 kOhm, standing in for the loop filter
vctl vset 0 0.35
rctl vset vctrl 10k
.else
* control voltage, the noise input
vctl vctrl 0 0.35 ac 1
.endif
cw_vctrl vctrl 0 {cwire}

xbias en ibias_cp ibias_vco vpreset vdd 0 bias
xvco vctrl ibias_vco en band0 band1 band2 p0 p90 p180 p270 vdd 0 vco
cw_vpreset vpreset 0 {cwire}

* pump reference input as the bias sees it; the whole pump made each step a third slower
npr1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8
npr2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8
npr3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8

* INVx2 inputs stand in for the phase buffers
xload0 0 vbench p0 load0 INVx2_ASAP7_75t_R
xload90 0 vbench p90 load90 INVx2_ASAP7_75t_R
xload180 0 vbench p180 load180 INVx2_ASAP7_75t_R
xload270 0 vbench p270 load270 INVx2_ASAP7_75t_R

.if (circuit == 1)
* measurement kick into p0, not part of the IP: 48 pulses of 0.2 fC with
* 0.2 ps edges, 1 ps from the start of the rise to that of the fall; off
* until alter sets it for the kicked run
ikick 0 p0 pulse(0 0 1 0.2p 0.2p 0.8p 1 48)

* start the ring off its metastable point
.ic v(p0)=0.3 v(p180)=0 v(p90)=0.15 v(p270)=0.15
.else
* ring nodes held through 1 Ohm, noiseless, each source set by alter to
* the node's voltage at the phase under test
vh_p0 h_p0 0 0
rh_p0 p0 h_p0 1 noisy=0
vh_p90 h_p90 0 0
rh_p90 p90 h_p90 1 noisy=0
vh_p180 h_p180 0 0
rh_p180 p180 h_p180 1 noisy=0
vh_p270 h_p270 0 0
rh_p270 p270 h_p270 1 noisy=0
vh_vring h_vring 0 0
rh_vring xvco.vring h_vring 1 noisy=0
.endif

.elseif (circuit == 3)
* control voltage, the noise input
vctl vctrl 0 0.35 ac 1
cw_vctrl vctrl 0 {cwire}

xbias en ibias_cp ibias_vco vpreset vdd 0 bias
xtune vctrl ibias_vco en vring vdd 0 ring_tune
cw_vpreset vpreset 0 {cwire}

* pump reference input as the bias sees it
npr1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8
npr2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8
npr3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8

* vring held at the ring's mean through 1 Ohm, noiseless; the ring's own
* devices count at their outputs through the ISF, so the small share of
* their noise that leaves through vring is left out
vh_vring h_vring 0 0.35
rh_vring vring h_vring 1 noisy=0

.else
* pump inputs through kit buffers: up and dn on, Icp code 0
vup up_in 0 {vdd}
vupb upb_in 0 0
vdn dn_in 0 {vdd}
vdnb dnb_in 0 0
vicp0 icp0_in 0 0
vicp1 icp1_in 0 0
xbuf_up 0 vbench up_in up BUFx2_ASAP7_75t_R
xbuf_upb 0 vbench upb_in upb BUFx2_ASAP7_75t_R
xbuf_dn 0 vbench dn_in dn BUFx2_ASAP7_75t_R
xbuf_dnb 0 vbench dnb_in dnb BUFx2_ASAP7_75t_R
xbuf_icp0 0 vbench icp0_in icp0 BUFx2_ASAP7_75t_R
xbuf_icp1 0 vbench icp1_in icp1 BUFx2_ASAP7_75t_R

xbias en ibias_cp ibias_vco vpreset vdd 0 bias
xcp up upb dn dnb ibias_cp vctrl en icp0 icp1 vdd 0 cpump
cw_vpreset vpreset 0 {cwire}

* tune input as the bias sees it
ntb1 tb1 ibias_vco vdd vdd pmos_slvt l=20n nfin=8
ntb2 tb2 ibias_vco tb1 vdd pmos_slvt l=20n nfin=8
ntb3 ibias_vco ibias_vco tb2 vdd pmos_slvt l=20n nfin=8

* vctrl held at lock through 1 Ohm, noiseless; the holder's source is the
* noise input
vh_vctrl h_vctrl 0 0.35 ac 1
rh_vctrl vctrl h_vctrl 1 noisy=0

* the loop filter on the holder's source, so that its current passes by the
* holder; preset held low by a kit inverter. The post script reads its R1, C1
* and C2 at the corner's scales.
xlpf h_vctrl vpreset lpf_preset vdd 0 lpf
xlpf_preset 0 vbench vbench lpf_preset INVx1_ASAP7_75t_R
.endif

* The sparse solver throughout: KLU breaks .noise, and in the transients it
* lost the operating point of band 5 at ff_cold (gmin and source stepping
* failed), which the sparse solver finds.
.option method=trap
.csparam vsupply={vdd}

.control
set num_threads=1

* settings
let target = 5e9
let tolerance = 0.003
let vlow = 0.2
let vhigh = vsupply - 0.2
let settle = 1e-9
let tune_stop = 2.5e-9
let kvco_step = 0.02
let kick_count = 48
let settle_cycles = 1
let read_cycles = 3
let kick_charge = 0.2e-15
let kick_width = 1e-12
let kick_edge = 0.2e-12
let phases = 48
let tune_gm_step = 0.01

* state, kept in the constants plot; no name here is a node's, since an
* analysis plot's node vector hides a constant of the same name
let ok = 1
let stage = 1
let was = 1
let first = 0
let last = 7
let band = 3
let bisect = 1
let seen = vector(8) * 0 - 1
let middle = (vlow + vhigh) / 2
let vtry = middle
let sec_v = vector(8) * 0
let sec_f = vector(8) * 0
let npts = 0
let f = 0
let vctrl_lock = 0
let f_high = 0
let f_low = 0
let kvco = 0
let f_plan = 0
let period = 0
let kick_first = 0
let kick_period = 0
let kick_stop = 0
let held_period = 0
let vring_mean = 0
let tune_low = 0
let tune_high = 0
let pump_net = 0
let pump_up = 0
let k = 0
let s_p0 = vector(48) * 0
let s_p90 = vector(48) * 0
let s_p180 = vector(48) * 0
let s_p270 = vector(48) * 0
let s_vring = vector(48) * 0
let shape = vector(8) * 0

* Tuning, one free-running transient a pass, each from a fresh load of the
* circuit as in separate runs: stage 1 bisects the band at
* mid-window (band 0 is the fastest), 2 runs a secant on vctrl to within
* 0.3% of 5 GHz, 3 and 4 run 20 mV either side for Kvco, and 5 reruns the
* tuned point at the kicked run's 1 ps step, whose period places the kicks.
* Each pass reads the mean frequency from the rising zero crossings of
* p0 - p180 after 1 ns, 0 if fewer than 4 or a swing under 50 mV.
while stage lt 6
  rusage time
  reset
  alter vb0 dc = vsupply * (band - 2 * floor(band / 2))
  alter vb1 dc = vsupply * (floor(band / 2) - 2 * floor(band / 4))
  alter vb2 dc = vsupply * floor(band / 4)
  alter vctl dc = vtry
  if stage eq 5
    tran 1e-12 2.5e-09 0 1e-12
  else
    tran 4e-12 2.5e-09 0 4e-12
  end
  let n = length(time)
  let reached = time[n - 1]
  if reached lt tune_stop * (1 - 1e-6)
    echo "Error: noise: a tuning run stopped at $&reached s, before 2.5 ns"
    let ok = 0
    let stage = 7
  end
  let d = v(p0) - v(p180)
  let t0 = time[0, n - 2]
  let t1 = time[1, n - 1]
  let d0 = d[0, n - 2]
  let d1 = d[1, n - 1]
  let up = (d0 lt 0) and (d1 ge 0) and (t0 gt settle)
  let count = floor(mean(up) * length(up) + 0.5)
  let cross = t0 + (0 - d0) / ((d1 - d0) * up + (1 - up)) * (t1 - t0)
  let late = time gt settle
  let swing = vecmax(d * late - (1 - late)) - vecmin(d * late + (1 - late))
  let f = 0
  if (count ge 4) and (swing gt 0.05)
    let f = (count - 1) / (vecmax(cross * up) - vecmin(cross * up + (1 - up)))
  end
  echo "noise: band $&band at $&vtry V: $&f Hz"
  destroy
  let was = stage

  * band search
  if was eq 1
    let seen[band] = f
    if bisect eq 1
      if f gt target
        let first = band + 1
      else
        let last = band
      end
    end
    if first lt last
      let band = floor((first + last) / 2)
    else
      if seen[first] lt 0
        let band = first
        let bisect = 0
      else
        let band = first
        if first gt 0
          if seen[first - 1] ge 0
            if abs(seen[first - 1] - target) le abs(seen[first] - target)
              let band = first - 1
            end
          end
        end
        let sec_v[0] = middle
        let sec_f[0] = seen[band]
        let npts = 1
        let vtry = middle - 0.05
        if seen[band] lt target
          let vtry = middle + 0.05
        end
        let stage = 2
      end
    end
  end

  * secant on vctrl, six passes at most
  if was eq 2
    let sec_v[npts] = vtry
    let sec_f[npts] = f
    let npts = npts + 1
    if abs(f / target - 1) lt tolerance
      let vctrl_lock = vtry
      let vtry = vctrl_lock + kvco_step
      let stage = 3
    else
      let v1 = sec_v[npts - 2]
      let f1 = sec_f[npts - 2]
      let v2 = sec_v[npts - 1]
      let f2 = sec_f[npts - 1]
      let stuck = 1
      if f1 ne 0
        if (f2 - f1) / (v2 - v1) gt 0
          let vnext = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
          if vnext lt vlow
            let vnext = vlow
          end
          if vnext gt vhigh
            let vnext = vhigh
          end
          if (vnext ne v1) and (vnext ne v2) and (npts lt 7)
            let vtry = vnext
            let stuck = 0
          end
        end
      end
      if stuck eq 1
        echo "Error: noise: no control voltage from $&vlow to $&vhigh V brings band $&band to 5 GHz"
        print sec_v sec_f
        let ok = 0
        let stage = 7
      end
    end
  end

  * Kvco
  if was eq 3
    let f_high = f
    let vtry = vctrl_lock - kvco_step
    let stage = 4
  end
  if was eq 4
    let f_low = f
    let kvco = (f_high - f_low) / (2 * kvco_step)
    let vtry = vctrl_lock
    let stage = 5
    if kvco le 0
      echo "Error: noise: Kvco $&kvco Hz/V is not positive"
      let ok = 0
      let stage = 7
    end
  end
  if was eq 5
    let f_plan = f
    let stage = 6
    if f_plan le 0
      echo "Error: noise: the ring does not run at the tuned point at a 1 ps step"
      let ok = 0
      let stage = 7
    end
  end
end

* The kicked run: kicks every 4 periods and a 48th, the first after 1 ns and
* 6 periods, and 5 periods after the last.
if ok eq 1
  let period = 1 / f_plan
  let kick_first = settle + 2 * read_cycles * period
  let kick_period = (settle_cycles + read_cycles + 1 / kick_count) * period
  let kick_stop = ceil((kick_first + kick_period * (kick_count - 1) + (settle_cycles + read_cycles + 1) * period) / 1e-12) * 1e-12
  let shape[1] = kick_charge / (kick_width + kick_edge)
  let shape[2] = kick_first
  let shape[3] = kick_edge
  let shape[4] = kick_edge
  let shape[5] = kick_width - kick_edge
  let shape[6] = kick_period
  let shape[7] = kick_count
  rusage time
  reset
  alter vb0 dc = vsupply * (band - 2 * floor(band / 2))
  alter vb1 dc = vsupply * (floor(band / 2) - 2 * floor(band / 4))
  alter vb2 dc = vsupply * floor(band / 4)
  alter vctl dc = vctrl_lock
  alter @ikick[pulse] = shape
  echo "noise: $&kick_count kicks into p0 from $&kick_first s every $&kick_period s, to $&kick_stop s"
  tran 1e-12 $&kick_stop 0 1e-12
  wrdata kicked.dat v(p0) v(p180) v(p90) v(p270) v(xvco.vring)
  let n = length(time)
  let reached = time[n - 1]
  if reached lt kick_stop * (1 - 1e-6)
    echo "Error: noise: the kicked run stopped at $&reached s, before $&kick_stop s"
    let ok = 0
  end
end

* The ring is held at 48 equal steps of the last whole cycle before the first
* kick, of the period that the ISF fit gives: two parallel lines through the
* rising edges of p0 - p180 either side of each kick, one period after it.
if ok eq 1
  let d = v(p0) - v(p180)
  let t0 = time[0, n - 2]
  let t1 = time[1, n - 1]
  let d0 = d[0, n - 2]
  let d1 = d[1, n - 1]
  let rise = (d0 lt 0) and (d1 ge 0)
  let cross = t0 + (0 - d0) / ((d1 - d0) * rise + (1 - rise)) * (t1 - t0)
  let up = rise and (cross gt kick_first - (read_cycles + 0.5) * period)
  let count = floor(mean(up) * length(up) + 0.5)
  let key = cross * up + (1 - up)
  let order = sortorder(key)
  let edges = vector(count)
  let j = 0
  while j lt count
    let edges[j] = key[order[j]]
    let j = j + 1
  end
  let gaps = edges[1, count - 1] - edges[0, count - 2]
  let gorder = sortorder(gaps)
  let m = count - 1
  let typical = gaps[gorder[floor(m / 2)]]
  if m eq 2 * floor(m / 2)
    let typical = (gaps[gorder[m / 2 - 1]] + gaps[gorder[m / 2]]) / 2
  end
  let kicks = kick_first + kick_period * vector(kick_count)
  let index = vector(count)
  let sxy = vector(kick_count + 1) * 0
  let sxx = vector(kick_count + 1) * 0
  let fewest = count
  let j = 0
  while j le kick_count
    let low = -1
    let high = 1
    if j gt 0
      let low = kicks[j - 1] + settle_cycles * typical
    end
    if j lt kick_count
      let high = kicks[j]
    end
    let inside = (edges gt low) and (edges lt high)
    let members = floor(mean(inside) * count + 0.5)
    if members lt fewest
      let fewest = members
    end
    if members gt 0
      let ibar = mean(inside * index) * count / members
      let ebar = mean(inside * edges) * count / members
      let sxy[j] = mean(inside * (index - ibar) * (edges - ebar)) * count
      let sxx[j] = mean(inside * (index - ibar) ^ 2) * count
    end
    let j = j + 1
  end
  if fewest lt 3
    echo "Error: noise: a window between kicks holds $&fewest settled edges, under 3"
    let ok = 0
  end
end
if ok eq 1
  let slopes = (sxy[0, kick_count - 1] + sxy[1, kick_count]) / (sxx[0, kick_count - 1] + sxx[1, kick_count])
  let held_period = mean(slopes)
  let before = (edges + held_period) lt (kicks[0] - 0.05 * held_period)
  let start = vecmax(edges * before)
  if mean(before) * count lt 1.5
    echo "Error: noise: no whole cycle before the first kick"
    let ok = 0
  end
end
if ok eq 1
  let pair = vector(n - 1)
  let k = 0
  while k lt phases
    let at = start + held_period * k / phases
    let j = floor(mean(((t0 le at) and (t1 gt at)) * pair) * (n - 1) + 0.5)
    let s_p0[k] = (v(p0)[j + 1] - v(p0)[j]) / (time[j + 1] - time[j]) * (at - time[j]) + v(p0)[j]
    let s_p90[k] = (v(p90)[j + 1] - v(p90)[j]) / (time[j + 1] - time[j]) * (at - time[j]) + v(p90)[j]
    let s_p180[k] = (v(p180)[j + 1] - v(p180)[j]) / (time[j + 1] - time[j]) * (at - time[j]) + v(p180)[j]
    let s_p270[k] = (v(p270)[j + 1] - v(p270)[j]) / (time[j + 1] - time[j]) * (at - time[j]) + v(p270)[j]
    let s_vring[k] = (v(xvco.vring)[j + 1] - v(xvco.vring)[j]) / (time[j + 1] - time[j]) * (at - time[j]) + v(xvco.vring)[j]
    let k = k + 1
  end
  let vring_mean = mean(s_vring)
  print s_p0 s_p90 s_p180 s_p270 s_vring > held.txt
  destroy
end

* .noise at each held phase of the ring: the output is p0's current through
* its holder, as the density in V per root Hz over 1 Ohm
if ok eq 1
  rusage time
  alterparam circuit = 2
  reset
  alter vb0 dc = vsupply * (band - 2 * floor(band / 2))
  alter vb1 dc = vsupply * (floor(band / 2) - 2 * floor(band / 4))
  alter vb2 dc = vsupply * floor(band / 4)
  alter vctl dc = vctrl_lock
  let k = 0
  while k lt phases
    alter vh_p0 dc = s_p0[k]
    alter vh_p90 dc = s_p90[k]
    alter vh_p180 dc = s_p180[k]
    alter vh_p270 dc = s_p270[k]
    alter vh_vring dc = s_vring[k]
    noise v(p0, h_p0) vctl dec 4 1e3 1e10
    setplot previous
    wrdata ring_p0_{$&k}.dat onoise_spectrum
    destroy
    setplot const
    let k = k + 1
  end
  rusage time

  * the tune source and bias: vring's current noise, and the gain dI/dvctrl
  * from 10 mV either side, its extra current leaving vring through the holder
  alterparam circuit = 3
  reset
  alter vctl dc = vctrl_lock
  alter vh_vring dc = vring_mean
  noise v(vring, h_vring) vctl dec 4 1e3 1e10
  setplot previous
  wrdata tune.dat onoise_spectrum
  alter vctl dc = vctrl_lock - tune_gm_step
  op
  let tune_low = i(vh_vring)
  alter vctl dc = vctrl_lock + tune_gm_step
  op
  let tune_high = i(vh_vring)
  rusage time

  * the pump: vctrl's current noise with up and dn on, the net current, and
  * the up current alone
  alterparam circuit = 4
  reset
  alter vh_vctrl dc = vctrl_lock
  noise v(vctrl, h_vctrl) vh_vctrl dec 4 1e3 1e10
  setplot previous
  wrdata pump.dat onoise_spectrum
  op
  let pump_net = i(vh_vctrl)
  alter vdn dc = 0
  alter vdnb dc = vsupply
  op
  let pump_up = i(vh_vctrl)
  setplot const
  print band vctrl_lock kvco f_plan settle_cycles read_cycles phases kick_charge kick_width kick_edge kick_first kick_period kick_count kick_stop held_period vring_mean tune_low tune_high tune_gm_step pump_net pump_up > noise_values.txt
end
rusage everything
.endc
.end
