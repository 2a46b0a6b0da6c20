* point {{id}}
echo "point {{id}}"
{{alters}}
alter cload = {{load}}
tran {{tstep}} {{tstop}}
let tlast = time[length(time)-1]
meas tran delay_m trig at={{edge_50}} targ v({{output}}) val={{vmid}} {{out_edge}}=1 td={{edge_start}}
meas tran slew_m trig v({{output}}) val={{slew_trig}} {{out_edge}}=1 td={{edge_start}} targ v({{output}}) val={{slew_targ}} {{out_edge}}=1 td={{edge_start}}
meas tran level_before_m find v({{output}}) at={{edge_start}}
meas tran level_after_m find v({{output}}) at={{settle_at}}
let delay = delay_m
let slew = slew_m
let level_before = level_before_m
let level_after = level_after_m
print tlast delay slew level_before level_after
destroy all
