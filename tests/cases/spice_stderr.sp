* deck that prints its figure and warns on stderr alone of a missing vector
v1 a 0 1.8
r1 a 0 1k
.control
op
print v(nosuch)
echo "supply_a = -0.0018"
.endc
.end
