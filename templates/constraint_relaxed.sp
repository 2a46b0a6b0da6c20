alter @vdata[pwl] = [ {{relaxed_pwl}} ]
tran {{tstep}} {{tstop}}
let tlast_v = time[length(time)-1]
meas tran relaxed_v when v({{output}})={{vmid}} {{out_edge}}=1 td={{clock_start}}
set tlast_s = "$&tlast_v"
set relaxed_s = "$&relaxed_v"
destroy all
echo "relaxed {{id}}"
let tlast = $tlast_s
let relaxed = $relaxed_s - tc
print tlast relaxed
let tq = tc + {{push_out}} * relaxed
