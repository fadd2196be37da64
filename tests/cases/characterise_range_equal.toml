# a made-up working range of no width
[range]
shortest_ns = 1.0
longest_ns = 1.0
