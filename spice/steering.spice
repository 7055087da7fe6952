.subckt steering VDD VSS ITAIL Q QB PD BIAS_READY C1 C2 RST1 RST2

* power-down inverter
* minimum NMOS, since PD is static, and a 0.25 um PMOS, which leaks far less than a 0.15 um one
* while it is off in power-down
xpdn PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp PD_N PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* steering gate drivers
* GATE1 follows the inverse of Q and GATE2 the inverse of QB. The latch output that rises always
* leads the one that falls, so the switch it turns on closes before the other opens and ITAIL
* never floats. The 1.5 um NMOS pulls a 70 fF switch gate down in about 0.15 ns, and the
* weaker 0.25 um PMOS lets the other switch open after it and leaks little in power-down.
xdrv1n GATE1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrv1p GATE1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrv2n GATE2 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrv2p GATE2 QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58

* steering pair
* Minimum length for the low threshold bin. The pair shares an n-well tied to ITAIL, so body
* effect does not raise VSG, which stays near 0.95 V at ss and -40 C for 44 uA.
xsw1 C1 GATE1 ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsw2 C2 GATE2 ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* reset drivers
* RST1 = nand(Q, PD_N, BIAS_READY) and RST2 = nand(QB, PD_N, BIAS_READY). The latch input sits
* next to the output because the falling reset that it drives is the loop's timing edge, and
* the 1.5 um series NMOS release a 5 fF reset switch gate in about 0.1 ns.
xrst1pa RST1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst1pb RST1 PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst1pc RST1 BIAS_READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst1na RST1 Q RST1_X VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst1nb RST1_X PD_N RST1_Y VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst1nc RST1_Y BIAS_READY VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst2pa RST2 QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst2pb RST2 PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst2pc RST2 BIAS_READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst2na RST2 QB RST2_X VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst2nb RST2_X PD_N RST2_Y VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrst2nc RST2_Y BIAS_READY VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends
