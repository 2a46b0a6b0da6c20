* point {{id}}
echo "point {{id}}"
alter @vclock[pwl] = [ {{clock_pwl}} ]
let tc = {{clock_50}}
let ramp = {{data_ramp}}
{{relaxed}}
let p = {{pass_end}}
let f = {{fail_end}}
let n = {{halvings}}
let w = 0
let phase = 0
let state = 0
while state = 0
  if phase = 0
    let x = p
  else
    if phase = 1
      let x = f
    else
      let x = (p + f) / 2
    end
  end
  let t1 = tc + {{direction}} * x - {{ramp_before}}
  let t2 = t1 + ramp
  if (t1 lt {{window_start}}) | (t2 gt {{window_end}})
    let state = 3
    break
  end
  alter @vdata[pwl] = [ {{data_head}} $&t1 {{data_mid}} $&t2 {{data_final}} ]
  tran {{tstep}} {{tstop}}
  let tlast_v = time[length(time)-1]
  let ok_v = tlast_v ge {{tstop_reached}}
  meas tran vq_v find v({{output}}) at=$&tq
  meas tran vend_v find v({{output}}) at={{settle_at}}
  set ok_s = "$&ok_v"
  set vq_s = "$&vq_v"
  set vend_s = "$&vend_v"
  destroy all
  let ok = $ok_s
  let pass = ($vq_s {{compare}} {{vmid}}) & ($vend_s {{compare}} {{vsettle}})
  echo "trial {{id}}"
  print x pass ok
  if ok = 0
    let state = 2
    break
  end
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
let prev = p
