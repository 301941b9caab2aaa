* dsm_conveyor DC transfer from iin to out, offset and supply current

.param vcm=1.1

* supplies and bias
* The bias source hangs on vdd, so the supply current already contains it.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* conveyor as in the channel, sense joined to iin
Xdut vdd vss ibias iin iin out vcm dsm_conveyor

* reference and out held at vcm
* i(vout) is the current that leaves out, so iout follows iin with a
* positive sign.
Vvcm vcm vss {vcm}
Vout out vcm 0

* signal current into iin
Iin vss iin dc 0

.control
set num_threads=1

* start from failing values
* Every point's plot is destroyed once it is read. A point whose operating
* point fails then keeps its failing value, where it would otherwise read
* the plot of the point before. The negative levels are bracketed, because
* compose reads 30 -30 as one difference.
compose levels_na values 0 30 (-30) 100 (-100) 300 (-300)
let iout_na = vector(7)*0 + 1e30
let idd_ua = 1e30
let worst_pct = 0
let complete = 1
let k = 0

* step iin over zero and both signs of 30, 100 and 300 nA
foreach point zero p30 m30 p100 m100 p300 m300
  let level = levels_na[k]*1e-9
  alter iin dc = $&level
  op
  let iout_na[k] = i(vout)*1e9
  if k = 0
    let idd_ua = -i(vdd)*1e6
  end
  destroy all

  * take out the zero-current output, as the channel's zero count does
  if k > 0
    if iout_na[0] < 1e29 & iout_na[k] < 1e29
      let point_pct = ((iout_na[k] - iout_na[0])/levels_na[k] - 1)*100
      echo "err_{$point}_pct = $&point_pct"
      if abs(point_pct) > worst_pct
        let worst_pct = abs(point_pct)
      end
    else
      let complete = 0
      echo "point $point: no operating point, or none at zero current"
    end
  end
  let k = k + 1
end

* print the figures
if iout_na[0] < 1e29 & idd_ua < 1e29
  let offset_na = iout_na[0]
  echo "offset_na = $&offset_na"
  echo "idd_ua = $&idd_ua"
else
  echo "offset and supply current not printed: no operating point at zero current"
end
if complete
  echo "transfer_err_pct = $&worst_pct"
else
  echo "transfer error not printed: a point has no operating point"
end
.endc

.end
