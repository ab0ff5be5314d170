pattern: deck case of tests/test_pattern_post.py, its instance line alone
Xdut d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 set re we erase cg sl vdd 0 nvreg8
.end
