# a made-up working range for the characterisation's tests
cell = "ecrl_buf_1"

[range]
shortest_ns = 0.5
longest_ns = 20.0
