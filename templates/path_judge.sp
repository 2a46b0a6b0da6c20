* ---------------------------------------------------------------------------
* path_judge.sp  one stage's trial verdict and search step
* ---------------------------------------------------------------------------
  if state{{stage}} = 0
    let x = period{{stage}}
    let tq = tq{{stage}}
    let vq = $vq_text{{stage}}
    let vend = $vend_text{{stage}}
    let second = $second_text{{stage}}
    let pass = (vq {{compare}} {{vmid}}) & (vend {{compare}} {{vsettle}})
    echo "trial {{run}} s{{stage}}"
    print x pass tq vq vend second
    if phase{{stage}} < 2
      if pass = phase{{stage}}
        let phase{{stage}} = 0
        if widened{{stage}} = {{max_widenings}}
          let state{{stage}} = 4
        else
          let centre = (pass_end{{stage}} + fail_end{{stage}}) / 2
          let pass_end{{stage}} = centre + {{widen_factor}} * (pass_end{{stage}} - centre)
          let fail_end{{stage}} = centre + {{widen_factor}} * (fail_end{{stage}} - centre)
          let widened{{stage}} = widened{{stage}} + 1
          let left{{stage}} = left{{stage}} + {{halvings_per_widening}}
        end
      else
        let phase{{stage}} = phase{{stage}} + 1
      end
    else
      if pass = 1
        let pass_end{{stage}} = x
      else
        let fail_end{{stage}} = x
      end
      let left{{stage}} = left{{stage}} - 1
    end
    if (phase{{stage}} = 2) & (left{{stage}} = 0)
      let state{{stage}} = 1
    end
  end
