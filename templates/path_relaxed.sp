* ---------------------------------------------------------------------------
* path_relaxed.sp  one stage's relaxed capture, measured
* ---------------------------------------------------------------------------
meas tran qpre_m{{stage}} find v({{q}}) at={{launch_start}}
meas tran qcapture_m{{stage}} find v({{q}}) at={{capture_start}}
let qend_m{{stage}} = v({{q}})[length(time)-1]
* the crossing is measured only where Q left its launched level and ended
* past the threshold, so that a missing capture prints no meas error
let clock_q_m{{stage}} = -1
if (qcapture_m{{stage}} {{before}} {{vmid}}) & (qend_m{{stage}} {{after}} {{vmid}})
  meas tran crossing_m{{stage}} when v({{q}})={{vmid}} {{edge}}=1 td={{capture_start}}
  let clock_q_m{{stage}} = crossing_m{{stage}} - {{capture_50}}
end
{{second_wave}}
set qpre_text{{stage}} = "$&qpre_m{{stage}}"
set qcapture_text{{stage}} = "$&qcapture_m{{stage}}"
set qend_text{{stage}} = "$&qend_m{{stage}}"
set clock_q_text{{stage}} = "$&clock_q_m{{stage}}"
set second_text{{stage}} = "$&second_m{{stage}}"
