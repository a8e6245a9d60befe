* Zibel test deck: a capacitor line with an unknown parameter, which ngspice refuses
v1 in 0 pulse(0 1 0 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p nosuchparameter
.control
set num_threads=1
tran 10p 5n
quit
.endc
.end
