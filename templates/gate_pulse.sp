    let tq = tc + {{push_out}} * relaxed_v
    let cf = tc + clock_ramp - clock_before + {{flat}}
    let fe = cf + clock_ramp
    let tfall = cf + clock_ramp - clock_before + {{push_out}} * relaxed_fall_v
    let tstop = tc + late - before + ramp
    if tfall gt tstop
      let tstop = tfall
    end
    let tstop = tstop + {{settle}}
    let tend = tstop - 1e-12
    let cs = tc - clock_before
    let ce = cs + clock_ramp
    alter @vclock[pwl] = [ {{preset_clock}} $&cs 0 $&ce {{vdd}} $&cf {{vdd}} $&fe 0 ]
