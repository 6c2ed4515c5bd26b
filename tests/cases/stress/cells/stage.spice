.subckt stage a b vss
xsw a vss b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate held low
xres a b sky130_fd_pr__res_high_po w=0.35 l=2
.ends
