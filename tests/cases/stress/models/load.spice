.subckt load a
rload a 0 1k
.ends
