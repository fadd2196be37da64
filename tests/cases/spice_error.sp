* deck with an error: the swept source does not exist
v1 a 0 1.8
r1 a 0 1k
.control
dc vmissing 0 1 0.1
echo "supply_a = -0.0018"
.endc
.end
