* run at fs, 1.62 V, 85 C, res high, cap high
.temp 85
