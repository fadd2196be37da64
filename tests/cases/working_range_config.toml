# levels of every logic cell, as signoff/ecrl.toml states them for the buffers
[[cell]]
name = "ecrl_buf_1"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "ecrl_buf_2"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "ecrl_and2_1"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "ecrl_ao21_1"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9, "vdd*0.9"]}
