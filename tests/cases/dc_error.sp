* dc deck with an error: the swept source does not exist
r1 a 0 1k
v1 a 0 1
.control
dc vmissing 0 1 0.1
wrdata ecrl_buf_1_a_up.dat v(a)
.endc
.end
