* Trim search on the sign of the output

* Bisects the seven trim bits MSB first, as an integrator does on the slicer's decision.
* A bit stays set while the output is still at or below zero with it. Leaves offset_found
* in plot const with the pins set to it, and adds every read that is not sane to
* offset_failed.
setplot const
let offset_found = 0
let offset_weight = 64
while offset_weight >= 1
  let offset_code = offset_found + offset_weight
  .include offset_code.inc
  .include offset_read.inc
  if offset_read_ok
    if offset_read_mv <= 0
      let offset_found = offset_code
    end
  else
    let offset_failed = offset_failed + 1
  end
  let offset_weight = offset_weight / 2
end
let offset_code = offset_found
.include offset_code.inc
