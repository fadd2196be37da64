* deck that prints its figure and then exits with status 3
v1 a 0 1.8
r1 a 0 1k
.control
op
echo "supply_a = -0.0018"
quit 3
.endc
.end
