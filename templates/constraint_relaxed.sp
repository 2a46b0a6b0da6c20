alter @vclock[pwl] = [ {{clock_pwl}} ]
alter @vdata[pwl] = [ {{relaxed_pwl}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
meas tran relaxed_at when v({{output}})={{vmid}} {{out_edge}}=1 td={{clock_start}}
let relaxed = relaxed_at - {{clock_50}}
echo "relaxed {{id}}"
print tlast relaxed
let const.relaxed_v = relaxed
destroy all
