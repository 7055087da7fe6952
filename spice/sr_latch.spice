.subckt sr_latch VDD VSS SET_N RESET_N PD Q QB OUT

* power-down inverter
* minimum NMOS, since PD is static, and a 0.25 um PMOS, which leaks far less than a 0.15 um one
* while it is off in power-down
xpdn PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp PD_N PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* set gate
* Q = nand(SET_N, QB). The SET_N pull-up drives the loop's timing edge into about 20 fF on Q.
* Every PMOS in the latch is 0.25 um long. At 0.15 um pfet_01v8 leaks about 50 nA per um at ff
* and 85 C, and the PMOS of the gate that holds Q low would be off for the whole power-down.
xsetpa Q SET_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsetpb Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsetna Q SET_N SET_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetnb SET_X QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset gate
* QB = nand(RESET_N, Q, PD_N). Power-down forces QB high, and Q follows low because the
* comparator's clamp holds SET_N high in power-down.
xresetpa QB RESET_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.25 l=0.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xresetpb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xresetpc QB PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xresetna QB RESET_N RESET_X VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xresetnb RESET_X Q RESET_Y VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xresetnc RESET_Y PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output buffer
* a small first stage keeps the load on Q low, and the second drives 52 fF in under 0.5 ns
xbufna OUT_N Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufpa OUT_N Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufnb OUT OUT_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbufpb OUT OUT_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58

.ends
