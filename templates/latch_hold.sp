  meas tran vheld_v find v({{output}}) at={{watch_from}}
  meas tran peak_v {{extreme}} v({{output}}) from={{watch_from}} to=$&tend
  set ok_s = "$&ok_v"
  set vheld_s = "$&vheld_v"
  set peak_s = "$&peak_v"
  destroy all
  let ok = $ok_s
  let vheld = $vheld_s
  let peak = $peak_s
  let pass = abs(peak - vheld) lt {{limit}}
  echo "trial {{id}}"
  print x pass ok tstop vheld peak
