* clear delay of {{cell}} at {{corner}}
* ---------------------------------------------------------------------------
* clear_delay.sp  one RESET_B fall on a settled flip-flop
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

* a clock pulse loads the 1, RESET_B falls once long after
vclock clk 0 pwl({{clock_pwl}})
vreset reset_b 0 pwl({{reset_pwl}})

* cell and load
xflop clk d reset_b scd sce vgnd vgnd vpwr vpwr q {{cell}}
cload q 0 {{load}}
.save v(clk) v(reset_b) v(q)

.control
set num_threads=1
set numdgt=12
tran {{tstep}} {{tstop}} 0 {{tstep}}
let tlast = time[length(time)-1]
meas tran qbefore_m find v(q) at={{edge_start}}
meas tran qend_m find v(q) at={{tend}}
meas tran edge_m when v(reset_b)={{vin}} fall=1
meas tran out_m when v(q)={{vout}} fall=1 td={{edge_start}}
meas tran high_m when v(q)={{vhigh}} fall=1 td={{edge_start}}
meas tran low_m when v(q)={{vlow}} fall=1 td={{edge_start}}
let qbefore = qbefore_m
let qend = qend_m
let delay = out_m - edge_m
let slew = low_m - high_m
echo "edge"
print tlast qbefore qend delay slew
echo "deck end"
quit
.endc
.end
