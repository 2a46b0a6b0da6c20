  meas tran peak_v {{extreme}} v({{output}}) from={{watch_from}} to=$&tend
  set ok_s = "$&ok_v"
  set peak_s = "$&peak_v"
  destroy all
  let ok = $ok_s
  let peak = $peak_s
  let pass = peak {{compare}} {{limit}}
  echo "trial {{id}}"
  print x pass ok tstop peak
