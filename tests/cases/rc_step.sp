RC step and AC response for the raw-file reader tests (tau = 1 us)
v1 in 0 pwl(0 0 1u 0 1.01u 1) ac 1
r1 in out 10k
c1 out 0 100p

.control
set num_threads=1
tran 5n 8u 0 5n
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1)
set filetype=binary
write rc_binary.raw v(in) v(out) i(v1)

* second plot of each file
ac dec 10 1k 100meg
set appendwrite
set filetype=ascii
write rc_ascii.raw v(out)
set filetype=binary
write rc_binary.raw v(out)
.endc
.end
