* dilslope-sizer threshold mismatch of 200 diode-connected devices

* The run folder's setup.spice holds the mismatch section of the kit's library,
* the temperature, the seed and the rail voltage (0 for the NMOS, the 3.3 V
* supply for the PMOS). Its samples.spice holds the 200 diodes g1 to g200, each
* fed by its own 1 uA source, with source and bulk on the rail. The kit draws a
* fresh threshold offset for every instance.
.include setup.spice
.include samples.spice

* source and bulk rail
vrail rail 0 {rail}

.control
set num_threads=1
set numdgt=12
op

* gate-source magnitude of every diode
let index = 1
while index <= 200
  set sample = "$&index"
  let vgs{$sample} = abs(v(g{$sample}) - v(rail))
  print vgs{$sample} >> gates.txt
  let index = index + 1
end

echo mismatch finished
quit
.endc

.end
