@MODELS@
@SUBCKT@
vdd vdd 0 @VDD@
vss vss 0 0
vin @INNODE@ 0 pwl(0 @VDD@ @T1@ @VDD@ @T2@ 0 @T3@ 0 @T4@ @VDD@)
@INST@
cl @OUTNODE@ 0 @CLOAD@
.control
set num_threads=1
