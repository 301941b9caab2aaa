* dsm_conveyor input resistance at iin, with sense joined to iin

.param vcm=1.1

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* conveyor as in the channel, sense joined to iin
Xdut vdd vss ibias iin iin out vcm dsm_conveyor

* reference and out held at vcm
Vvcm vcm vss {vcm}
Vout out vcm 0

* test current into iin
* The 1 A drive makes v(iin) read in ohms.
Iin vss iin dc 0 ac 1

.control
set num_threads=1

* start from a failing value
* solved stays 0 when the analysis leaves no plot, so that nothing is printed.
let solved = 0

ac dec 20 10 100k
let solved = length(frequency)

* read |v(iin)| at 100 Hz, 1 kHz and 10 kHz
let rin = mag(v(iin))
meas ac rin_100hz find rin at=100 >> measures.txt
meas ac rin_1khz find rin at=1e3 >> measures.txt
meas ac rin_10khz find rin at=1e4 >> measures.txt

* print the figures
if solved > 0
  echo "rin_ohm = $&rin_1khz"
  echo "rin_100hz_ohm = $&rin_100hz"
  echo "rin_10khz_ohm = $&rin_10khz"
else
  echo "input resistance not printed: the AC analysis left no results"
end
.endc

.end
