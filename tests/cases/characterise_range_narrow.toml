# a made-up working range one picosecond wide
[range]
shortest_ns = 0.999
longest_ns = 1.0
