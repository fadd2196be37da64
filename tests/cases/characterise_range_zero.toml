# a made-up working range that starts at zero
[range]
shortest_ns = 0.0
longest_ns = 20.0
