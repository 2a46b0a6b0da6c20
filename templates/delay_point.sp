* point {{id}}
echo "point {{id}}"
{{alters}}
alter cload = {{load}}
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
* ngspice gave up part-way through the slowest clock ramp of the hdll
* flip-flops ("Timestep too small", node vdata#branch), so such a point runs
* once more at a step just off half the step; the point fails if that
* stops short too
if tlast lt {{tstop}} * (1 - 1e-5)
  tran {{retry_step}} {{tstop}}
  let tlast = time[length(time)-1]
end
meas tran delay_first_m trig at={{first_50}} targ v({{output}}) val={{vmid}} {{first_out}}=1 td={{first_start}}
meas tran slew_first_m trig v({{output}}) val={{first_trig}} {{first_out}}=1 td={{first_start}} targ v({{output}}) val={{first_targ}} {{first_out}}=1 td={{first_start}}
meas tran delay_second_m trig at={{second_50}} targ v({{output}}) val={{vmid}} {{second_out}}=1 td={{second_start}}
meas tran slew_second_m trig v({{output}}) val={{second_trig}} {{second_out}}=1 td={{second_start}} targ v({{output}}) val={{second_targ}} {{second_out}}=1 td={{second_start}}
meas tran level_start_m find v({{output}}) at={{settle_start}}
meas tran level_first_m find v({{output}}) at={{settle_first}}
meas tran level_second_m find v({{output}}) at={{settle_second}}
let delay_first = delay_first_m
let slew_first = slew_first_m
let delay_second = delay_second_m
let slew_second = slew_second_m
let level_start = level_start_m
let level_first = level_first_m
let level_second = level_second_m
print tlast delay_first slew_first delay_second slew_second level_start level_first level_second
destroy all
