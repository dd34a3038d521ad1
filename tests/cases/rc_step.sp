rc step with a 10 ns time constant
v1 in 0 pwl(0 0 1n 1)
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
tran 0.1n 60n
write $rawfile v(out) v(in)
.endc
.end
