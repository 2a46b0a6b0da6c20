* hold sweep of {{cell}} D against the closing GATE edge at {{corner}}
* ---------------------------------------------------------------------------
* hold_sweep.sp  latch hold of dlxtp_1 by data offset sweep
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0

* GATE high from the operating point, falling once; D at the held level
vgate gate 0 pwl({{gate_pwl}})
vdata d 0 pwl(0 {{d_old}} 1e-9 {{d_old}})

* cell and load
xlatch d gate vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(gate) v(d) v(q)

.control
set num_threads=1
set numdgt=12

* capture run: D moves 2 ns before GATE falls, and Q must follow it
alter @vdata[pwl] = [ 0 {{d_old}} {{relaxed_start}} {{d_old}} {{relaxed_end}} {{d_new}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
let qheld = v(q)[0]
let qend = v(q)[length(time)-1]
echo "capture"
print tlast qheld qend

* offset sweep, Q's furthest excursion towards the new level over the
* whole transient
foreach step {{steps}}
  let data_start = {{gate_50}} + ({{centre}} + $step * {{step_size}}) - {{data_before}}
  let data_end = data_start + {{data_ramp}}
  alter @vdata[pwl] = [ 0 {{d_old}} $&data_start {{d_old}} $&data_end {{d_new}} ]
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let qheld = v(q)[0]
  let qpeak = {{extreme}}(v(q))
  meas tran applied_m trig v(gate) val={{vgate}} fall=1 targ v(d) val={{vin}} {{d_edge}}=1
  let applied = applied_m
  echo "offset $step"
  print offset applied tlast qheld qpeak
end

echo "sweep end"
quit
.endc
.end
