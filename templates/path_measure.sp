* ---------------------------------------------------------------------------
* path_measure.sp  one stage's captured output and second wave
* ---------------------------------------------------------------------------
  if (ok_v = 1) & (state{{stage}} = 0)
    meas tran vq_m{{stage}} find v({{q}}) at=$&tq{{stage}}
    meas tran vend_m{{stage}} find v({{q}}) at=$&tend{{stage}}
{{second_wave}}
    set vq_text{{stage}} = "$&vq_m{{stage}}"
    set vend_text{{stage}} = "$&vend_m{{stage}}"
    set second_text{{stage}} = "$&second_m{{stage}}"
  end
