runner test deck: no control section
v1 n 0 0
r1 n 0 1k
.op
.end
