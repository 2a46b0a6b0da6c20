* ---------------------------------------------------------------------------
* path_second.sp  when the launching register's capture reaches D
* ---------------------------------------------------------------------------
* first sample past the threshold after the launch, then the first sample
* back across it; a sample that does not qualify is pushed {{no_wave}} s late
let side_m{{stage}} = v({{d}}) {{after}} {{vin}}
let first_m{{stage}} = vecmin(time + {{no_wave}} * (1 - side_m{{stage}} * (time ge {{launch}})))
let second_m{{stage}} = vecmin(time + {{no_wave}} * (1 - (1 - side_m{{stage}}) * (time ge first_m{{stage}})))
