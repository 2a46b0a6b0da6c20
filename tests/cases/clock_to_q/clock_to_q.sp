* clock-to-output of {{cell}} at {{corner}}
* ---------------------------------------------------------------------------
* clock_to_q.sp  one clock edge on a settled flip-flop
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies and scan pins, SCE=0 SCD=0
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0
vscan_enable sce 0 0
vscan_data scd 0 0

* preset pulse loads D low, D rises long before the one measured edge
vclock clk 0 pwl({{clock_pwl}})
vdata d 0 pwl({{data_pwl}})

* cell and load
xflop clk d scd sce vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(clk) v(d) v(q)

.control
set num_threads=1
set numdgt=12
tran {{tstep}} {{tstop}} 0 {{tstep}}
let tlast = time[length(time)-1]
meas tran qbefore_m find v(q) at={{edge_start}}
meas tran qend_m find v(q) at={{tend}}
meas tran delay_m trig at={{edge_50}} targ v(q) val={{vmid}} rise=1 td={{edge_start}}
meas tran low_m when v(q)={{vlow}} rise=1 td={{edge_start}}
meas tran high_m when v(q)={{vhigh}} rise=1 td={{edge_start}}
let qbefore = qbefore_m
let qend = qend_m
let delay = delay_m
let slew = high_m - low_m
echo "edge"
print tlast qbefore qend delay slew
echo "deck end"
quit
.endc
.end
