.subckt leg VDD OUT G
X0 OUT G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=3.6 as=1.2 ps=7.2 w=3.33
.ends leg
