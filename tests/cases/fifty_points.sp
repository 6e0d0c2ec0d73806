runner test deck: one DC sweep of exactly 50 points, which prints its count
v1 n 0 0
r1 n 0 1k
.control
dc v1 0 0.49 0.01
let points = length(v(n))
echo points = $&points
.endc
.end
