* ---------------------------------------------------------------------------
* path_start.sp  one stage's bracket about its estimate
* ---------------------------------------------------------------------------
let pass_end{{stage}} = {{pass_end}}
let fail_end{{stage}} = {{fail_end}}
let left{{stage}} = {{halvings}}
let widened{{stage}} = 0
let phase{{stage}} = 0
let state{{stage}} = 0
if cq{{stage}} le 0
  let state{{stage}} = 5
end
