# levels of made-up cells for the level reader's tests

[[cell]]
name = "stated"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "unequal"
levels = {X = [0.8, "vdd*0.9"], X_N = [0.9, "vdd - 0.09"]}

[[cell]]
name = "unlevelled"

[[cell]]
name = "one_rail"
levels = {X = [0.9, "vdd*0.9"]}

[[cell]]
name = "short_pair"
levels = {X = [0.9], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "cut_expression"
levels = {X = [0.9, "vdd*"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "call"
levels = {X = [0.9, "__import__('os').getpid()"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "other_name"
levels = {X = [0.9, "vcc*0.9"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "boolean"
levels = {X = [0.9, true], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "swapped"
levels = {X = ["vdd*0.9", 0.9], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "above_vdd"
levels = {X = [0.9, "vdd*1.1"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "twice"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9, "vdd*0.9"]}

[[cell]]
name = "twice"
levels = {X = [0.8, "vdd*0.9"], X_N = [0.8, "vdd*0.9"]}
