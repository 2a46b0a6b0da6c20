* hold sweep of {{cell}} pin {{pin}} at {{corner}}
* ---------------------------------------------------------------------------
* hold_sweep.sp  hold time of sdfxtp_1 by data offset sweep
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies and side inputs
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0
{{side_sources}}

* stimulus
vclock clk 0 pwl({{clock_pwl}})
vdata {{pin}} 0 pwl(0 0 1e-9 0)

* cell and load
xflop clk d scd sce vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(clk) v({{pin}}) v(q)

.control
set num_threads=1
set numdgt=12

* relaxed run
alter @vdata[pwl] = [ 0 {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0 ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
let qend = v(q)[length(time)-1]
meas tran qbefore_m find v(q) at={{quiet_at}}
meas tran clock_q_m trig v(clk) val={{vin}} rise=2 targ v(q) val={{vout}} fall=1 td={{quiet_at}}
let qbefore = qbefore_m
let clock_q = clock_q_m
echo "relaxed"
print tlast qbefore clock_q qend

* offset sweep
* A failed meas prints an error line, so the clock-to-output is measured
* only when Q starts high and ends below the threshold, which guarantees a
* crossing. Otherwise it stays at -1 and the offset fails.
foreach step {{steps}}
  let data_start = {{clock_50}} + ({{centre}} + $step * {{step_size}}) - {{data_before}}
  let data_end = data_start + {{data_ramp}}
  alter @vdata[pwl] = [ 0 {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0 $&data_start 0 $&data_end {{vdd}} ]
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let qend = v(q)[length(time)-1]
  meas tran applied_m trig v(clk) val={{vin}} rise=2 targ v({{pin}}) val={{vin}} rise=1
  meas tran qbefore_m find v(q) at={{quiet_at}}
  let applied = applied_m
  let qbefore = qbefore_m
  let clock_q = -1
  if (qbefore gt {{vout}}) & (qend lt {{vout}})
    meas tran clock_q_m trig v(clk) val={{vin}} rise=2 targ v(q) val={{vout}} fall=1 td={{quiet_at}}
    let clock_q = clock_q_m
  end
  echo "offset $step"
  print offset applied tlast qbefore clock_q qend
end

echo "sweep end"
quit
.endc
.end
