* derated edges of {{cell}} at {{corner}}
* ---------------------------------------------------------------------------
* inv_edges.sp  one rising and one falling input ramp
* ---------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* supplies
vsupply vpwr 0 {{vdd}}
vground vgnd 0 0

* A rises, so Y falls, then A falls and Y rises
vinput a 0 pwl({{input_pwl}})

* cell and load, pins A VGND VNB VPB VPWR Y
xinv a vgnd vgnd vpwr vpwr y {{cell}}
cload y 0 {{load}}
.save v(a) v(y)

.control
set num_threads=1
set numdgt=12
tran {{tstep}} {{tstop}} 0 {{tstep}}
let tlast = time[length(time)-1]

* Y falls
meas tran ybefore_fall_m find v(y) at={{rise_start}}
meas tran in_mid_rise_m when v(a)={{vin_rise}} rise=1
meas tran in_low_rise_m when v(a)={{vlow_rise}} rise=1
meas tran in_high_rise_m when v(a)={{vhigh_rise}} rise=1
meas tran out_mid_fall_m when v(y)={{vout_fall}} fall=1 td={{rise_start}}
meas tran out_high_fall_m when v(y)={{vhigh_fall}} fall=1 td={{rise_start}}
meas tran out_low_fall_m when v(y)={{vlow_fall}} fall=1 td={{rise_start}}

* Y rises
meas tran ybefore_rise_m find v(y) at={{fall_start}}
meas tran in_mid_fall_m when v(a)={{vin_fall}} fall=1
meas tran in_high_fall_m when v(a)={{vhigh_fall}} fall=1
meas tran in_low_fall_m when v(a)={{vlow_fall}} fall=1
meas tran out_mid_rise_m when v(y)={{vout_rise}} rise=1 td={{fall_start}}
meas tran out_low_rise_m when v(y)={{vlow_rise}} rise=1 td={{fall_start}}
meas tran out_high_rise_m when v(y)={{vhigh_rise}} rise=1 td={{fall_start}}
meas tran yend_m find v(y) at={{tend}}

let ybefore_fall = ybefore_fall_m
let ybefore_rise = ybefore_rise_m
let yend = yend_m
let input_rise = in_high_rise_m - in_low_rise_m
let input_fall = in_low_fall_m - in_high_fall_m
let delay_fall = out_mid_fall_m - in_mid_rise_m
let delay_rise = out_mid_rise_m - in_mid_fall_m
let slew_fall = out_low_fall_m - out_high_fall_m
let slew_rise = out_high_rise_m - out_low_rise_m
echo "edges"
print tlast ybefore_fall ybefore_rise yend input_rise input_fall delay_fall delay_rise slew_fall slew_rise
echo "deck end"
quit
.endc
.end
