* Zibel sign-off: function walk (<<TITLE>>)
* Written by the sign-off, apart from the characterisation's truth table:
* one transient walks the inputs through every vector (ramps of 50 ps,
* 2 ns a vector) and reads each output at the end of each vector.
<<include fragments/supply.sp.tmpl>>
<<SOURCES>>
<<INST>>
<<LOADS>>
.control
set num_threads=1
tran 2p <<TSTOP>>n
<<MEASURES>>
quit
.endc
.end
