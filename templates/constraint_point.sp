* point {{id}}
echo "point {{id}}"
let ramp = {{data_ramp}}
let before = {{ramp_before}}
let clock_before = {{clock_before}}
let clock_ramp = {{clock_ramp}}
{{relaxed}}
{{predict}}
let p = {{pass_end}}
let f = {{fail_end}}
let n = {{halvings}}
let w = 0
let phase = 0
let state = 0
while state = 0
  if phase = 0
    * a new bracket: place the clock edge and the stop time for all its trials
    if (abs(p) gt {{offset_limit}}) | (abs(f) gt {{offset_limit}})
      let state = 3
      break
    end
    let early = {{direction}} * p
    let late = {{direction}} * f
    if late lt early
      let early = {{direction}} * f
      let late = {{direction}} * p
    end
    let tc = {{clock_floor}}
    if ({{data_floor}} + before - early) gt tc
      let tc = {{data_floor}} + before - early
    end
{{window}}
    let x = p
  else
    if phase = 1
      let x = f
    else
      let x = (p + f) / 2
    end
  end
  let t1 = tc + {{direction}} * x - before
  let t2 = t1 + ramp
  alter @vdata[pwl] = [ {{data_head}} $&t1 {{data_mid}} $&t2 {{data_final}} ]
  tran {{tstep}} $&tstop
  let tlast_v = time[length(time)-1]
  * $& passes six significant digits to tran
  let ok_v = tlast_v ge tstop * (1 - 1e-5)
  * ngspice gave up on a few trials whose data edge met a slow clock ramp
  * mid-way ("Timestep too small"), so such a trial runs once more at a step
  * just off half the step before its point fails
  if ok_v = 0
    tran {{retry_step}} $&tstop
    let tlast_v = time[length(time)-1]
    let ok_v = tlast_v ge tstop * (1 - 1e-5)
  end
  if ok_v = 0
    destroy all
    let ok = 0
    let pass = 0
    echo "trial {{id}}"
    print x pass ok tstop
    let state = 2
    break
  end
{{trial}}
  if phase < 2
    if pass = phase
      let phase = 0
      if w = {{max_widenings}}
        let state = 4
        break
      end
      let c = (p + f) / 2
      let p = c + {{widen_factor}} * (p - c)
      let f = c + {{widen_factor}} * (f - c)
      let w = w + 1
      let n = n + {{halvings_per_widening}}
    else
      let phase = phase + 1
    end
  else
    if pass = 1
      let p = x
    else
      let f = x
    end
    let n = n - 1
  end
  if (phase = 2) & (n = 0)
    let state = 1
  end
end
echo "result {{id}}"
print state p f
let prev2 = prev
let prev = p
{{store}}
