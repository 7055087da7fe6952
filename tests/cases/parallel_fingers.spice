* three fingers of one leg, one of them turned round, beside a longer device and a capacitor
.subckt leg VDD OUT G
X0 OUT G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=3.6 as=1.2 ps=7.2 w=3.33 l=8.4
X1 VDD G OUT VDD sky130_fd_pr__pfet_01v8 ad=1.2 pd=7.2 as=0.6 ps=3.6 w=3.33 l=8.4
X2 OUT G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.9 pd=5.4 as=0.3 ps=1.8 w=3.33 l=8.4
X3 OUT G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=3.6 as=0.6 ps=3.6 w=3.33 l=2.8
X4 OUT VDD sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
Cw0 OUT VDD 1.5e-15
.ends leg
