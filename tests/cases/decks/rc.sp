* Zibel test deck: a step through R into 1 pF; prints tdel (.measure) and vend (ZIBEL line)
v1 in 0 pulse(0 1 0 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 5n
meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let vend = v(out)[length(v(out))-1]
echo "ZIBEL vend $&vend"
quit
.endc
.end
