* raw_known: writes a raw file of two known ramps for the measurement tests
V1 a 0 pwl(0 0 1u 1 2u 1)
R1 a 0 1k
V2 b 0 pwl(0 2 2u 0)
R2 b 0 1k
.tran 0.1u 2u
.control
run
linearize v(a) v(b)
write raw_known.raw v(a) v(b)
quit
.endc
.end
