* pin {{id}}
echo "point {{id}}"
alter @vpin_{{node}}[pwl] = [ {{pin_pwl}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
meas tran charge_rise_m integ i(vpin_{{node}}) from={{rise_from}} to={{rise_to}}
meas tran charge_fall_m integ i(vpin_{{node}}) from={{fall_from}} to={{fall_to}}
let charge_rise = charge_rise_m
let charge_fall = charge_fall_m
print tlast charge_rise charge_fall
alter @vpin_{{node}}[pwl] = [ {{rest_pwl}} ]
destroy all
