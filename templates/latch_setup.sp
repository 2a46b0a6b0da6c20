  let tcheck_v = tc + {{direction}} * x + {{push_out}} * relaxed_v
  meas tran vq_v find v({{output}}) at=$&tcheck_v
  meas tran vend_v find v({{output}}) at=$&tend
  set ok_s = "$&ok_v"
  set vq_s = "$&vq_v"
  set vend_s = "$&vend_v"
  destroy all
  let ok = $ok_s
  let tcheck = tc + {{direction}} * x + {{push_out}} * relaxed_v
  let vq = $vq_s
  let vend = $vend_s
  let pass = (vq {{compare}} {{vmid}}) & (vend {{compare}} {{vsettle}})
  echo "trial {{id}}"
  print x pass ok tstop tcheck vq vend
