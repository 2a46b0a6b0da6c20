alter @vclock[pwl] = [ {{clock_pwl}} ]
alter @vdata[pwl] = [ {{relaxed_pwl}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
* ngspice can stop part-way where a breakpoint meets the step grid
* ("Timestep too small"), so the run goes once more at a step just off half
* the step; the replay fails it if that stops short too
if tlast lt {{tstop}} * (1 - 1e-5)
  tran {{retry_step}} {{tstop}}
  let tlast = time[length(time)-1]
end
meas tran relaxed_at when v({{output}})={{vmid}} {{out_edge}}=1 td={{clock_start}}
let relaxed = relaxed_at - {{clock_50}}
echo "relaxed {{id}}"
print tlast relaxed
let const.relaxed_v = relaxed
destroy all
