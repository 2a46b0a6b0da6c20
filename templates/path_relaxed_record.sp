* ---------------------------------------------------------------------------
* path_relaxed_record.sp  one stage's relaxed capture, printed and kept
* ---------------------------------------------------------------------------
let period = {{period}}
let qpre = $qpre_text{{stage}}
let qcapture = $qcapture_text{{stage}}
let qend = $qend_text{{stage}}
let clock_q = $clock_q_text{{stage}}
let second = $second_text{{stage}}
echo "relaxed {{run}} s{{stage}}"
print period qpre qcapture qend clock_q second
let cq{{stage}} = clock_q
