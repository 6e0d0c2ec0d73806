runner test deck: prints the figure points twice and nothing else
v1 n 0 0
r1 n 0 1k
.control
op
echo points = 1
echo points = 1
.endc
.end
