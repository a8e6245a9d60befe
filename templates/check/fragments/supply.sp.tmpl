<<MODELS>>
.include <<NETLIST>>
vdd vdd 0 <<VDD>>
vss vss 0 0
