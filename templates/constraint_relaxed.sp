alter @vdata[pwl] = [ {{relaxed_pwl}} ]
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
meas tran relaxed_at when v({{output}})={{vmid}} {{out_edge}}=1 td={{clock_start}}
let relaxed = relaxed_at - tc
echo "relaxed {{id}}"
print tlast relaxed
set relaxed_s = "$&relaxed"
destroy all
let tq = tc + {{push_out}} * $relaxed_s
