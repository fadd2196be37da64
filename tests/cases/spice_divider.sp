* resistor divider that prints its middle voltage and current
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
op
print v(b)
echo "supply_a = $&i(v1)"
.endc
.end
