* mismatched fingers at one fixed gate and drain voltage

* mismatch section tt_mm, temperature, seed and the bias vgs, written by the
* test, and samples.spice with the 200 fingers x1 to x200, each drain through
* its own sense source vd1 to vd200
.include header.spice
.include samples.spice

vgate g 0 {vgs}
vdrain d 0 {vgs}

.control
set num_threads=1
set numdgt=12
op

* drain current of every finger
let index = 1
while index <= 200
  set sample = "$&index"
  let id{$sample} = i(vd{$sample})
  print id{$sample}
  let index = index + 1
end
.endc

.end
