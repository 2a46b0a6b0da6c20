    let tq = tc + {{push_out}} * relaxed_v
    let tstop = tc + late - before + ramp
    if tq gt tstop
      let tstop = tq
    end
    let tstop = tstop + {{settle}}
    let tend = tstop - 1e-12
    let cs = tc - clock_before
    let ce = cs + clock_ramp
    alter @vclock[pwl] = [ {{preset_clock}} $&cs 0 $&ce {{vdd}} ]
