a deck that never returns: its control block sleeps in a shell
v1 in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 10f
.save v(in) v(out)
.control
shell sleep 3001
tran 1p 50p
.endc
.end
