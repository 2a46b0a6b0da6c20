* ---------------------------------------------------------------------------
* path_run.sp  one launch wave: relaxed run, then lockstep bisection
* ---------------------------------------------------------------------------

* ===========================================================================
* run {{run}}: {{first}} preset {{first_level}}
* ===========================================================================

* presets
{{presets}}

* relaxed run
{{relaxed_clocks}}
tran {{tstep}} {{relaxed_tstop}}
let tlast_v = time[length(time)-1]
* ngspice can stop part-way where a breakpoint meets the step grid
* ("Timestep too small"), so the run goes once more at a step just off half
* the step; the replay fails it if that stops short too
if tlast_v lt {{relaxed_tstop}} * (1 - 1e-5)
  tran {{retry_step}} {{relaxed_tstop}}
  let tlast_v = time[length(time)-1]
end
set tlast_text = "$&tlast_v"
{{relaxed}}

* Figures are printed from the const plot alone, after destroy all, because
* print names a vector by its plot where it finds names in both.
destroy all
let tlast = $tlast_text
echo "relaxed {{run}}"
print tlast
{{relaxed_records}}

* search start
{{start}}

* lockstep trials
* Every stage still searching takes its next capture period in the same
* transient, and a stage that has finished keeps its clock parked. A capture
* edge also launches a second wave into the next stage, so each trial
* records when that wave reached the next D for the replay to check.
let running = 1
while running = 1
  let tstop = 0
{{place}}
  let running = {{any_searching}}
  if running = 0
    break
  end
  let tstop = tstop + {{settle}}
  tran {{tstep}} $&tstop
  let tlast_v = time[length(time)-1]
  * $& passes six significant digits to tran
  let ok_v = tlast_v ge tstop * (1 - 1e-5)
  if ok_v = 0
    tran {{retry_step}} $&tstop
    let tlast_v = time[length(time)-1]
    let ok_v = tlast_v ge tstop * (1 - 1e-5)
  end
  set ok_text = "$&ok_v"
  set tlast_text = "$&tlast_v"
{{measure}}
  destroy all
  let ok = $ok_text
  let tlast = $tlast_text
  echo "point {{run}}"
  print tstop tlast ok {{periods}}
  if ok = 0
{{stopped}}
    break
  end
{{judge}}
end

* results
{{results}}
