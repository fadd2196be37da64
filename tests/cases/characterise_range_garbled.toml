# a made-up working range cut off in its first entry
[range]
shortest_ns = 
