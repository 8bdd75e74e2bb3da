dies tune: band search and tuning

.control
set num_threads=1
save v(p0) v(p180) v(vpreset)

* band frequencies at the preset, 0 until probed
let fband = vector(8) * 0
let vband = vector(8) * 0
let tnow = 0
let started = 0
let probes = 0
let finished = 0

* stage 1 and 2: the controller's search for the low and high target
let stage = 1
let limit = limit_low
let target = target_low
let low = 0
let high = 7
let tried = 0
let band = 3
let preset = 1
let vc = 0
let vpre = 0
let chosen_low = -1
let chosen_high = -1

* tuning state: the last point, the best point, and the count
let tunes = 0
let vlast = 0
let flast = 0
let vbest = 0
let fbest = 0

while finished eq 0
  let probes = probes + 1
  if probes > probes_max
    echo "Error: the band search and tuning took more than probes_max probes"
    quit 1
  end
  let cached = 0
  if preset > 0
    if fband[band] > 0
      let cached = 1
    end
  end

  * probe: hold the band and vctrl, wait, then count rising crossings
  if cached eq 0
    let g0 = band - 2 * floor(band / 2)
    let g1 = floor(band / 2) - 2 * floor(band / 4)
    let g2 = floor(band / 4)
    alter eb0 gain = $&g0
    alter eb1 gain = $&g1
    alter eb2 gain = $&g2
    alter epre gain = $&preset
    alter vctl dc = $&vc
    let hold = settle
    if started eq 0
      let hold = tstart + first
    end
    let ts = tnow + hold
    let te = ts + span
    delete all
    stop when time > $&te
    if started eq 0
      let started = 1
      if uic > 0
        tran $&tstep $&tstop 0 $&tstep uic
      else
        tran $&tstep $&tstop 0 $&tstep
      end
    else
      resume
    end
    let tnow = time[length(time) - 1]
    meas tran edge_first when v(p0)=v(p180) rise=1 from=$&ts to=$&te
    meas tran edge_second when v(p0)=v(p180) rise=2 from=$&ts to=$&te
    meas tran edge_last when v(p0)=v(p180) rise=last from=$&ts to=$&te
    let cycles = floor((edge_last - edge_first) / (edge_second - edge_first) + 0.5)
    let f = cycles / (edge_last - edge_first)
    let vpre = v(vpreset)[length(time) - 1]
    if preset > 0
      let fband[band] = f
      let vband[band] = vpre
      let vc_read = vpre
    else
      let vc_read = vc
    end
    echo "probe $&probes"
    print band preset vc_read ts te edge_first edge_last f vpre
  else
    let f = fband[band]
  end

  if stage < 3
    * the controller's rule: the lowest code whose count is at most 127
    if f <= limit
      let high = band
      let tried = 1
    else
      if band eq 7
        let tried = 1
      else
        let low = band + 1
      end
    end
    let searching = 1
    if low < high
      let band = floor((low + high) / 2)
    else
      if tried eq 0
        let band = 7
      else
        let searching = 0
      end
    end
    if searching eq 0
      let search_band = high
      let search_f = fband[high]
      echo "search $&stage"
      print target search_band search_f
      if stage eq 1
        let chosen_low = high
        let stage = 2
        let limit = limit_high
        let target = target_high
        let low = 0
        let high = 7
        let tried = 0
        let band = 3
      else
        let chosen_high = high
        let stage = 3
        let target = target_low
        let band = chosen_low
      end
      if stage eq 3
        * first tuning step from the preset, with a guessed slope
        let preset = 0
        let tunes = 0
        let vlast = vband[band]
        let flast = fband[band]
        let vbest = vlast
        let fbest = flast
        let vc = vlast + (target - flast) / (slope_guess * flast)
      end
    end
  else
    let tunes = tunes + 1
    if abs(f - target) < abs(fbest - target)
      let vbest = vc
      let fbest = f
    end
    if abs(f / target - 1) < tolerance
      let near = 1
    else
      let near = 0
    end
    if near > 0 or tunes >= tunes_max
      let tuned_v = vbest
      let tuned_f = fbest
      echo "tuned $&stage"
      print target band tuned_v tuned_f
      if stage eq 3
        let stage = 4
        let target = target_high
        let band = chosen_high
        let vlast = vband[band]
        let flast = fband[band]
        let vbest = vlast
        let fbest = flast
        let tunes = 0
        let vc = vlast + (target - flast) / (slope_guess * flast)
      else
        let finished = 1
      end
    else
      * secant step through the last two points, inside the supply
      let vnext = vc + (target - f) * (vc - vlast) / (f - flast)
      let vlast = vc
      let flast = f
      let vc = vnext
    end
    if vc < vc_min
      let vc = vc_min
    end
    if vc > vc_max
      let vc = vc_max
    end
  end
end

wrdata tune.txt v(p0) v(p180) v(vpreset)
rusage everything
let reached_end = time[length(time) - 1]
print reached_end
.endc
