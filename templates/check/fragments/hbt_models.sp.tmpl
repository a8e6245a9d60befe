<<MODELS>>
.option gmin=1e-18 abstol=1e-18
