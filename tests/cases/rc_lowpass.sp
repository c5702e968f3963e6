raw reader check: RC low-pass
v1 in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 10f
.save v(in) v(out)
.tran 1p 50p
.end
