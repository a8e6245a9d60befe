* Zibel arc check: @TITLE@
* Independent of the arc sweep deck: one input edge and one load per run,
* the input a PULSE source (not a PWL ramp), the analysis and measurements
* in the netlist (not a .control loop).  The output's level before and
* after the edge tells which output edge it was, without the arc's sense.
@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 pulse(@V0@ @V1@ 0.1n @RAMP@n @RAMP@n 1 2)
@SIDES@
@INST@
cl @OUTNODE@ 0 @LOAD@p
.tran 0.1p @TSTOP@n 0 @TMAX@n
.measure tran vbefore find v(@OUTNODE@) at=0.05n
.measure tran vafter find v(@OUTNODE@) at=@TLAST@n
.measure tran tin when v(@INNODE@)=@VIN@ cross=1
.measure tran tout when v(@OUTNODE@)=@VOUT@ cross=1
.measure tran tlo when v(@OUTNODE@)=@VLO@ cross=1
.measure tran thi when v(@OUTNODE@)=@VHI@ cross=1
.control
set num_threads=1
run
quit
.endc
.end
