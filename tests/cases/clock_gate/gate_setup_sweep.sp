* GATE setup sweep of {{cell}} at {{corner}}
* ---------------------------------------------------------------------------
* gate_setup_sweep.sp  GATE setup of sdlclkp_4 by offset sweep
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies and the test pin held low
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0
vtest sce 0 0

* one clock pulse, GATE from the operating point to its edge
vclock clk 0 pwl({{clock_pwl}})
vgate gate 0 pwl(0 {{gate_before}} 1e-9 {{gate_before}})

* cell and load
xgate clk gate sce vgnd vgnd vpwr vpwr gclk {{cell}}
cload gclk 0 {{load}}
.save v(clk) v(gate) v(gclk)

.control
set num_threads=1
set numdgt=12

* relaxed run: GATE high from 2 ns before the clock
alter @vgate[pwl] = [ 0 {{gate_before}} {{relaxed_start}} {{gate_before}} {{relaxed_end}} {{vdd}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
let gend = v(gclk)[length(time)-1]
meas tran gbefore_m find v(gclk) at={{quiet_at}}
meas tran peak_m max v(gclk) from={{quiet_at}} to={{tstop}}
meas tran rise_m trig v(clk) val={{vin}} rise=1 targ v(gclk) val={{vout}} rise=1
meas tran fall_m trig v(clk) val={{vin}} fall=1 targ v(gclk) val={{vout}} fall=1 td={{fall_start}}
let gbefore = gbefore_m
let peak = peak_m
let rise = rise_m
let fall = fall_m
echo "relaxed"
print tlast gbefore peak rise fall gend

* offset sweep
* A failed meas prints an error line, so each delay is measured only where
* the waveform guarantees its crossing: the rise where GCLK peaks above the
* threshold, the fall where GCLK is above it as the clock starts to fall and
* below it at the end. Otherwise the delay stays at -1 and the offset fails.
foreach step {{steps}}
  let gate_start = {{clock_50}} - ({{centre}} + $step * {{step_size}}) - {{gate_share}}
  let gate_end = gate_start + {{gate_ramp}}
  alter @vgate[pwl] = [ 0 {{gate_before}} $&gate_start {{gate_before}} $&gate_end {{gate_after}} ]
  tran {{tstep}} {{tstop}}
  let offset = {{centre}} + $step * {{step_size}}
  let tlast = time[length(time)-1]
  let gend = v(gclk)[length(time)-1]
  meas tran applied_m trig v(gate) val={{vin}} {{gate_edge}}=1 targ v(clk) val={{vin}} rise=1
  meas tran gbefore_m find v(gclk) at={{quiet_at}}
  meas tran gtop_m find v(gclk) at={{fall_start}}
  meas tran peak_m max v(gclk) from={{quiet_at}} to={{tstop}}
  let applied = applied_m
  let gbefore = gbefore_m
  let peak = peak_m
  let rise = -1
  let fall = -1
  if peak gt {{vout}}
    meas tran rise_m trig v(clk) val={{vin}} rise=1 targ v(gclk) val={{vout}} rise=1
    let rise = rise_m
  end
  if (gtop_m gt {{vout}}) & (gend lt {{vout}})
    meas tran fall_m trig v(clk) val={{vin}} fall=1 targ v(gclk) val={{vout}} fall=1 td={{fall_start}}
    let fall = fall_m
  end
  echo "offset $step"
  print offset applied tlast gbefore peak rise fall gend
end

echo "sweep end"
quit
.endc
.end
