* Zibel function check: @TITLE@
* Independent of the truth-table deck: one transient walks the inputs
* through every vector (ramps of 50 ps, 2 ns a vector) and the output is
* read at the end of each vector with .measure.  Used to check the function
* and timing sense written into a Liberty file.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
@SOURCES@
@INST@
@LOADS@
.tran 2p @TSTOP@n
@MEASURES@
.control
set num_threads=1
run
quit
.endc
.end
