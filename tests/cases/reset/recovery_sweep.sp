* recovery sweep of {{cell}} at {{corner}}
* ---------------------------------------------------------------------------
* recovery_sweep.sp  recovery of sdfrtp_2 by release offset sweep
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies, D selected and high
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0
vdata d 0 {{vdd}}
vscan_enable sce 0 0
vscan_data scd 0 0

* a preset pulse and the edge under test; RESET_B holds Q low until its release
vclock clk 0 pwl({{clock_pwl}})
vreset reset_b 0 pwl(0 0 1e-9 0)

* cell and load
xflop clk d reset_b scd sce vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(clk) v(reset_b) v(q)

.control
set num_threads=1
set numdgt=12

* relaxed run
alter @vreset[pwl] = [ 0 0 {{relaxed_start}} 0 {{relaxed_end}} {{vdd}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
let qend = v(q)[length(time)-1]
meas tran qbefore_m find v(q) at={{quiet_at}}
meas tran clock_q_m trig v(clk) val={{vin}} rise={{clock_rise}} targ v(q) val={{vout}} rise=1 td={{quiet_at}}
let qbefore = qbefore_m
let clock_q = clock_q_m
echo "relaxed"
print tlast qbefore clock_q qend

* offset sweep
* A failed meas prints an error line, so the clock-to-output is measured
* only when Q starts low and ends above the threshold, which guarantees a
* crossing. Otherwise it stays at -1 and the offset fails.
foreach step {{steps}}
  let release_start = {{clock_50}} - ({{centre}} + $step * {{step_size}}) - {{release_before}}
  let release_end = release_start + {{release_ramp}}
  alter @vreset[pwl] = [ 0 0 $&release_start 0 $&release_end {{vdd}} ]
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let qend = v(q)[length(time)-1]
  meas tran applied_m trig v(reset_b) val={{vin}} rise=1 targ v(clk) val={{vin}} rise={{clock_rise}}
  meas tran qbefore_m find v(q) at={{quiet_at}}
  let applied = applied_m
  let qbefore = qbefore_m
  let clock_q = -1
  if (qbefore lt {{vout}}) & (qend gt {{vout}})
    meas tran clock_q_m trig v(clk) val={{vin}} rise={{clock_rise}} targ v(q) val={{vout}} rise=1 td={{quiet_at}}
    let clock_q = clock_q_m
  end
  echo "offset $step"
  print offset applied tlast qbefore clock_q qend
end

echo "sweep end"
quit
.endc
.end
