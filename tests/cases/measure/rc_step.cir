* RC step response for the measurement tests
v1 a 0 pulse(0 1.8 1n 100p 100p 2.4n 5n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 50p 12n
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(a) v(b) i(v1)
.endc
.end
