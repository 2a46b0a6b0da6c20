  meas tran vq_v find v({{output}}) at=$&tq
  meas tran vfall_v find v({{output}}) at=$&tfall
  meas tran vend_v find v({{output}}) at=$&tend
  meas tran peak_v max v({{output}}) from=$&cs to=$&tend
  set ok_s = "$&ok_v"
  set vq_s = "$&vq_v"
  set vfall_s = "$&vfall_v"
  set vend_s = "$&vend_v"
  set peak_s = "$&peak_v"
  destroy all
  let ok = $ok_s
  let vq = $vq_s
  let vfall = $vfall_s
  let vend = $vend_s
  let peak = $peak_s
  let pass = {{pass}}
  echo "trial {{id}}"
  print x pass ok tstop tq tfall vq vfall peak vend
