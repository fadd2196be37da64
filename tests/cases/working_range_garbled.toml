[[cell]]
name = "stated"
levels = {X = [0.9, "vdd*0.9"], X_N = [0.9
