* ---------------------------------------------------------------------------
* path_result.sp  one stage's search state and final bracket
* ---------------------------------------------------------------------------
let state = state{{stage}}
let p = pass_end{{stage}}
let f = fail_end{{stage}}
echo "result {{run}} s{{stage}}"
print state p f
