# a corner table cut off inside its first entry

[[corner]]
name = "tt_025C_1v80
