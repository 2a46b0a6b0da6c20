* hold search of {{cell}} D after an earlier D edge, at {{corner}}
* ---------------------------------------------------------------------------
* hold_lead.sp  latch hold of dlxtp_1 with D moved a lead before GATE falls
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0

* GATE high from the operating point, falling once; D at the new level from
* the operating point, and at the held level from its earlier edge on
vgate gate 0 pwl({{gate_pwl}})
vdata d 0 pwl({{lead_pwl}})

* cell and load
xlatch d gate vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(gate) v(d) v(q)

.control
set num_threads=1
set numdgt=12

* both ends of the bracket, then halvings of it; the deck's verdict is
* printed with the figures it came from
let p = {{pass_end}}
let f = {{fail_end}}
let k = 0
while k < {{trials}}
  if k = 0
    let x = p
  else
    if k = 1
      let x = f
    else
      let x = (p + f) / 2
    end
  end
  let data_start = {{gate_50}} + x - {{data_before}}
  let data_end = data_start + {{data_ramp}}
  alter @vdata[pwl] = [ {{lead_pwl}} $&data_start {{d_held}} $&data_end {{d_new}} ]
  tran {{tstep}} {{tstop}}
  let tlast_v = time[length(time)-1]
  meas tran qheld_v find v(q) at={{watch_from}}
  meas tran qpeak_v {{extreme}} v(q) from={{watch_from}} to={{watch_to}}
  meas tran applied_v trig v(gate) val={{vgate}} fall=1 targ v(d) val={{vin}} {{d_edge}}=1
  set tlast_s = "$&tlast_v"
  set qheld_s = "$&qheld_v"
  set qpeak_s = "$&qpeak_v"
  set applied_s = "$&applied_v"
  destroy all
  let tlast = $tlast_s
  let qheld = $qheld_s
  let qpeak = $qpeak_s
  let applied = $applied_s
  let pass = abs(qpeak - qheld) lt {{limit}}
  echo "trial $&k"
  print x applied tlast qheld qpeak pass
  if k gt 1
    if pass
      let p = x
    else
      let f = x
    end
  end
  let k = k + 1
end

echo "search end"
quit
.endc
.end
