* removal sweep of {{cell}} at {{corner}}
* ---------------------------------------------------------------------------
* removal_sweep.sp  removal of sdfrtp_2 by release offset sweep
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

* the clock's history (a preset pulse, or none) and the edge under test;
* RESET_B holds Q low until its release
vclock clk 0 pwl({{clock_pwl}})
vreset reset_b 0 pwl(0 0 1e-9 0)

* cell and load
xflop clk d reset_b scd sce vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(clk) v(reset_b) v(q)

.control
set num_threads=1
set numdgt=12

* capture run: released long before the clock, Q must take the 1
alter @vreset[pwl] = [ 0 0 {{relaxed_start}} 0 {{relaxed_end}} {{vdd}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
let qstart = v(q)[0]
let qpeak = vecmax(v(q))
echo "capture"
print tlast qstart qpeak

* offset sweep, Q's highest value over the whole transient
foreach step {{steps}}
  let release_start = {{clock_50}} + ({{centre}} + $step * {{step_size}}) - {{release_before}}
  let release_end = release_start + {{release_ramp}}
  alter @vreset[pwl] = [ 0 0 $&release_start 0 $&release_end {{vdd}} ]
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let qstart = v(q)[0]
  let qpeak = vecmax(v(q))
  meas tran applied_m trig v(clk) val={{vin}} rise={{clock_rise}} targ v(reset_b) val={{vin}} rise=1
  let applied = applied_m
  echo "offset $step"
  print offset applied tlast qstart qpeak
end

echo "sweep end"
quit
.endc
.end
