* a cut-down extracted core: one input pair, bias diode and inverter per comparator, one latch device
.subckt assilo_core VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT
X0 xcompare1_ina c1 xcompare1_tail VDD sky130_fd_pr__pfet_01v8 ad=4.375 pd=13.2 as=4.375 ps=13.2 w=12.5 l=0.15
X1 xcompare1_inb VREF xcompare1_tail VDD sky130_fd_pr__pfet_01v8 ad=4.375 pd=13.2 as=4.375 ps=13.2 w=12.5 l=0.15
X2 VDD ICMP1 ICMP1 VDD sky130_fd_pr__pfet_01v8 ad=1.44 pd=8.36 as=1.44 ps=8.36 w=8 l=1
X3 trip1_n xcompare1_stage VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=3.4 as=0.7 ps=3.4 w=1 l=0.15
X4 xcompare2_ina c2 xcompare2_tail VDD sky130_fd_pr__pfet_01v8 ad=4.375 pd=13.2 as=4.375 ps=13.2 w=12.5 l=0.15
X5 xcompare2_inb VREF xcompare2_tail VDD sky130_fd_pr__pfet_01v8 ad=4.375 pd=13.2 as=4.375 ps=13.2 w=12.5 l=0.15
X6 trip2_n xcompare2_stage VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=3.4 as=0.7 ps=3.4 w=1 l=0.15
X7 q trip2_n VDD VDD sky130_fd_pr__pfet_01v8 ad=0.675 pd=2.85 as=1.35 ps=5.7 w=2.25 l=0.25
X8 c1 VSS sky130_fd_pr__cap_mim_m3_1 l=16.1 w=16.1
Cw0 xcompare1_stage VSS 1e-15
Cw1 xcompare1_stage trip1_n 2e-15
Cw2 xcompare1_stage q 3e-15
Cw3 xcompare2_stage VSS 4e-15
Cw4 q qb 5e-15
Cw5 c1 ITAIL 6e-15
.ends assilo_core
