    let tq = tc + late + {{push_out}} * relaxed_v
    let tstop = tc + late - before + ramp
    if tq gt tstop
      let tstop = tq
    end
    let cs = tc - clock_before
    let ce = cs + clock_ramp
    if ce gt tstop
      let tstop = ce
    end
    let tstop = tstop + {{settle}}
    let tend = tstop - 1e-12
    alter @vclock[pwl] = [ {{open_clock}} $&cs {{open}} $&ce {{closed}} ]
