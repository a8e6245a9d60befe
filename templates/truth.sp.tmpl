* Zibel truth table: @TITLE@
* Operating point of the cell for every input vector; prints each output's
* voltage.  The caller reads the cell's function and its arcs from these.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
@INST@
@LOADS@
.control
set num_threads=1
@VECTORS@
quit
.endc
.end
