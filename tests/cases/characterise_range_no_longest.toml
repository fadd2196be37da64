# a made-up working range without its upper end
[range]
shortest_ns = 0.5
