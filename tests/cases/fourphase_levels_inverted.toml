# made-up levels for the four-phase bench's tests
[[cell]]
name = "ecrl_buf_1"
levels = {X = [0.9, "vdd*0.5"], X_N = [0.9, "vdd*0.9"]}
