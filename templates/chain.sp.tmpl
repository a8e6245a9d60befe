* Zibel timed path: @TITLE@
* The path of the Zibel specification, section 4.6, in transistor
* netlists: the input is a linear ramp of @SLEW@ ns between the slew
* thresholds, the output carries @LOAD@ pF, no wire parasitics.  The input
* rises, the chain settles, the input falls.  Prints the 50 % crossing
* time of every node for both input edges.
@MODELS@
@SUBCKTS@
vdd vdd 0 @VDD@
vss vss 0 0
vin in 0 pwl(0 0 0.5n 0 @T2@n @VDD@ @T3@n @VDD@ @T4@n 0)
@INSTANCES@
cl out 0 @LOAD@p
.control
set num_threads=1
tran 0.1p @TSTOP@n 0 @TMAX@n
@MEASURES@
quit
.endc
.end
