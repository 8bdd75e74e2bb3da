dies measure: one die at one target

.control
set num_threads=1
save v(i) v(q) v(ib) v(qb) v(p0) v(p180)

* run to the first decision window, at code 16
delete all
stop when time > $&t_first
if uic > 0
  tran $&tstep $&tstop 0 $&tstep uic
else
  tran $&tstep $&tstop 0 $&tstep
end

* Q then Qb, as rtl/quad_trim.sv steps them
let pair = 0
while pair < 2
  let trial = 16
  let mask = 16
  let have_low = 0
  let have_high = 0
  let error_low = 0
  let error_high = 0
  let decision = 0
  while decision < 5
    * drive the trial code
    let g0 = trial - 2 * floor(trial / 2)
    let g1 = floor(trial / 2) - 2 * floor(trial / 4)
    let g2 = floor(trial / 4) - 2 * floor(trial / 8)
    let g3 = floor(trial / 8) - 2 * floor(trial / 16)
    let g4 = floor(trial / 16)
    if pair eq 0
      alter etq0 gain = $&g0
      alter etq1 gain = $&g1
      alter etq2 gain = $&g2
      alter etq3 gain = $&g3
      alter etq4 gain = $&g4
    else
      alter etqb0 gain = $&g0
      alter etqb1 gain = $&g1
      alter etqb2 gain = $&g2
      alter etqb3 gain = $&g3
      alter etqb4 gain = $&g4
    end
    let window_start = t_first + (5 * pair + decision) * window
    let window_end = window_start + window
    let read_from = window_start + skip
    delete all
    stop when time > $&window_end
    resume

    * Two rising edges of the leading output, and the lagging edge after each.
    * meas misplaces a crossing within a step of its start, so such an edge is
    * passed over.
    if pair eq 0
      meas tran lead_first when v(i)=vh rise=1 from=$&read_from
      meas tran lead_second when v(i)=vh rise=2 from=$&read_from
      if lead_first < read_from + 2 * tstep
        let lead_first = lead_second
        meas tran lead_second when v(i)=vh rise=3 from=$&read_from
      end
      meas tran lag_first when v(q)=vh rise=1 from=$&lead_first
      meas tran lag_second when v(q)=vh rise=2 from=$&lead_first
    else
      meas tran lead_first when v(ib)=vh rise=1 from=$&read_from
      meas tran lead_second when v(ib)=vh rise=2 from=$&read_from
      if lead_first < read_from + 2 * tstep
        let lead_first = lead_second
        meas tran lead_second when v(ib)=vh rise=3 from=$&read_from
      end
      meas tran lag_first when v(qb)=vh rise=1 from=$&lead_first
      meas tran lag_second when v(qb)=vh rise=2 from=$&lead_first
    end
    let period = lead_second - lead_first
    let spacing = 180 * ((lag_first - lead_first) + (lag_second - lead_second)) / period
    let error = spacing - 90
    echo "decision $&pair $&decision"
    print trial read_from lead_first lead_second lag_first lag_second error

    * clear the trial bit when the lagging output is late, then try the next bit
    let next = trial
    if error > 0
      let next = trial - mask
      let error_high = error
      let have_high = 1
    else
      let error_low = error
      let have_low = 1
    end
    if mask > 1
      let mask = mask / 2
      let trial = next + mask
    else
      let trial = next
    end
    let decision = decision + 1
  end

  * the closer of the last kept and last cleared codes
  let final = trial
  if have_low eq 0
    let final = 0
  else
    if have_high > 0
      if trial < 31
        if abs(error_high) < abs(error_low)
          let final = trial + 1
        end
      end
    end
  end
  echo "final $&pair"
  print final
  let g0 = final - 2 * floor(final / 2)
  let g1 = floor(final / 2) - 2 * floor(final / 4)
  let g2 = floor(final / 4) - 2 * floor(final / 8)
  let g3 = floor(final / 8) - 2 * floor(final / 16)
  let g4 = floor(final / 16)
  if pair eq 0
    alter etq0 gain = $&g0
    alter etq1 gain = $&g1
    alter etq2 gain = $&g2
    alter etq3 gain = $&g3
    alter etq4 gain = $&g4
  else
    alter etqb0 gain = $&g0
    alter etqb1 gain = $&g1
    alter etqb2 gain = $&g2
    alter etqb3 gain = $&g3
    alter etqb4 gain = $&g4
  end
  let pair = pair + 1
end

* the final codes' window, then Q and Qb forced to 0 and to 31
if reach > 0
  delete all
  stop when time > $&t_reach
  resume
  alter etq0 gain = 0
  alter etq1 gain = 0
  alter etq2 gain = 0
  alter etq3 gain = 0
  alter etq4 gain = 0
  alter etqb0 gain = 0
  alter etqb1 gain = 0
  alter etqb2 gain = 0
  alter etqb3 gain = 0
  alter etqb4 gain = 0
  let t_top = t_reach + window
  delete all
  stop when time > $&t_top
  resume
  alter etq0 gain = 1
  alter etq1 gain = 1
  alter etq2 gain = 1
  alter etq3 gain = 1
  alter etq4 gain = 1
  alter etqb0 gain = 1
  alter etqb1 gain = 1
  alter etqb2 gain = 1
  alter etqb3 gain = 1
  alter etqb4 gain = 1
end
delete all
resume

wrdata measure.txt v(i) v(q) v(ib) v(qb) v(p0) v(p180)
rusage everything
let reached_end = time[length(time) - 1]
print reached_end
.endc
