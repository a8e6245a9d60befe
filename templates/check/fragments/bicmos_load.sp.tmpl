<<INST>>
cload out 0 <<CLOAD>>
.options trtol=1 reltol=1e-5 chgtol=1e-16
