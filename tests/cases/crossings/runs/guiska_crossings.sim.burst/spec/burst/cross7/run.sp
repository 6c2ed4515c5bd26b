* run at ff, 1.98 V, -20 C, res low, cap low
.temp -20
