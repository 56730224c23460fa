benchrun case: an RC step whose one measure finds its crossing
v1 a 0 pulse(0 1 10n 1n 1n 20n 50n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.1n 100n
meas tran t_half when v(b)=0.5 rise=1
.endc
.end
