* Zibel test template of the sign-off's runner (zibel::sim): a step through
* <<R>> into 1 pF; prints the 50 % delay tdel and the output at 5 ns vend as
* "REF key value" lines.  <<CAP>> follows the capacitor's value (empty, or
* words that ngspice refuses); <<MORE>> holds more lines of .control.
v1 in 0 pulse(0 1 0 1p 1p 10n 20n)
r1 in out <<R>>
c1 out 0 1p<<CAP>>
.control
set num_threads=1
tran 10p 5n
meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let vend = v(out)[length(v(out))-1]
echo "REF tdel $&tdel"
echo "REF vend $&vend"
<<MORE>>
quit
.endc
.end
