# a library of three logic cells and the tap, without ecrl_buf_2
[library]
cells = ["ecrl_buf_1", "ecrl_and2_1", "ecrl_ao21_1", "ecrl_tap"]
