* ---------------------------------------------------------------------------
* path_place.sp  one stage's capture period, clock and check times
* ---------------------------------------------------------------------------
  if state{{stage}} = 0
    if phase{{stage}} = 0
      let period{{stage}} = pass_end{{stage}}
    else
      if phase{{stage}} = 1
        let period{{stage}} = fail_end{{stage}}
      else
        let period{{stage}} = (pass_end{{stage}} + fail_end{{stage}}) / 2
      end
    end
    if period{{stage}} lt {{floor}}
      let state{{stage}} = 3
    end
  end
  * parked: a converged stage at its passing end, a failed one relaxed
  if state{{stage}} = 1
    let period{{stage}} = pass_end{{stage}}
  end
  if state{{stage}} gt 1
    let period{{stage}} = {{relaxed_period}}
  end
  let fall_start = {{launch}} + period{{stage}} / 2 - {{fall_before}}
  let fall_end = fall_start + {{fall_ramp}}
  let rise_start = {{launch}} + period{{stage}} - {{rise_before}}
  let rise_end = rise_start + {{rise_ramp}}
  alter @{{source}}[pwl] = [ {{clock_head}} $&fall_start {{vdd}} $&fall_end 0 $&rise_start 0 $&rise_end {{vdd}} ]
  let tq{{stage}} = {{launch}} + period{{stage}} + {{push_out}} * cq{{stage}}
  let tend{{stage}} = tq{{stage}} + {{settle}} - 1e-12
  if (state{{stage}} = 0) & (tq{{stage}} gt tstop)
    let tstop = tq{{stage}}
  end
