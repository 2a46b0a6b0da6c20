* setup sweep of {{cell}} D against the closing GATE edge at {{corner}}
* ---------------------------------------------------------------------------
* setup_sweep.sp  latch setup of dlxtp_1 by data offset sweep
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0

* GATE high from the operating point, falling once; D at its old level
vgate gate 0 pwl({{gate_pwl}})
vdata d 0 pwl(0 {{d_old}} 1e-9 {{d_old}})

* cell and load
xlatch d gate vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(gate) v(d) v(q)

.control
set num_threads=1
set numdgt=12

* transparent run: D moves 2 ns before GATE falls
alter @vdata[pwl] = [ 0 {{d_old}} {{relaxed_start}} {{d_old}} {{relaxed_end}} {{d_new}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
let qend = v(q)[length(time)-1]
meas tran qbefore_m find v(q) at={{relaxed_start}}
meas tran d_q_m trig v(d) val={{vin}} {{d_edge}}=1 targ v(q) val={{vout}} {{q_edge}}=1
let qbefore = qbefore_m
let d_q = d_q_m
echo "relaxed"
print tlast qbefore d_q qend

* offset sweep
* A failed meas prints an error line, so D-to-Q is measured only when Q
* starts on the old side of its threshold and ends on the new one, which
* guarantees a crossing. Otherwise it stays at -1 and the offset fails.
foreach step {{steps}}
  let data_start = {{gate_50}} - ({{centre}} + $step * {{step_size}}) - {{data_before}}
  let data_end = data_start + {{data_ramp}}
  alter @vdata[pwl] = [ 0 {{d_old}} $&data_start {{d_old}} $&data_end {{d_new}} ]
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let qend = v(q)[length(time)-1]
  meas tran applied_m trig v(d) val={{vin}} {{d_edge}}=1 targ v(gate) val={{vgate}} fall=1
  meas tran qbefore_m find v(q) at={{quiet_at}}
  let applied = applied_m
  let qbefore = qbefore_m
  let d_q = -1
  if (qbefore {{q_old_side}} {{vout}}) & (qend {{q_new_side}} {{vout}})
    meas tran d_q_m trig v(d) val={{vin}} {{d_edge}}=1 targ v(q) val={{vout}} {{q_edge}}=1
    let d_q = d_q_m
  end
  echo "offset $step"
  print offset applied tlast qbefore d_q qend
end

echo "sweep end"
quit
.endc
.end
