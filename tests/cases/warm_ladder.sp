* warm start: a diode ladder solved cold, then again from its own operating point
* Run by the tests in a temporary folder with $ROOT replaced by the project's root, as signoff
* does; prints each op's iteration count and v(n4) from both circuits.
.model dd d is=1e-14 n=1.2
.subckt rung a b
d1 a b dd
r1 b 0 10k
.ends
vin in 0 dc 5
r0 in n1 1k
x1 n1 n2 rung
x2 n2 n3 rung
x3 n3 n4 rung
.control
set numdgt=10
op
rusage totiter
let cold = v(n4)
print cold
wrnodev warm_ladder_op.txt
shell python3 $ROOT/docent/warm.py warm_ladder_op.txt warm_ladder_warm.sp
source warm_ladder_warm.sp
op
rusage totiter
let warm = v(n4)
print warm
.endc
.end
