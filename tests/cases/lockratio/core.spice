* An excerpt of the extracted core, written by hand in the extractor's form, with the second
* injection device drawn as two fingers in opposite orientations.
.subckt assilo_core VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT
X9 c2 VSS sky130_fd_pr__cap_mim_m3_1 l=16.2 w=16.2
X12 VSS xinject_g2n xinject_g2 VSS sky130_fd_pr__nfet_01v8 ad=1.05 pd=4.18 as=1.05 ps=4.18 w=0.84 l=0.15
X17 c2 xsteer_gate2 ITAIL ITAIL sky130_fd_pr__pfet_01v8 ad=2.1 pd=6.7 as=2.1 ps=6.7 w=6 l=0.15
X30 IINJ xinject_g1 c1 IINJ sky130_fd_pr__pfet_01v8 ad=1.05 pd=3.7 as=1.05 ps=3.7 w=3 l=0.15
X97 c2 xinject_g2 IINJ IINJ sky130_fd_pr__pfet_01v8 ad=1.05 pd=3.7 as=1.05 ps=3.7 w=3 l=0.15
X100 c1 xinject_g1 IINJ IINJ sky130_fd_pr__pfet_01v8 ad=1.05 pd=3.7 as=2.1 ps=7.4 w=3 l=0.15
X133 IINJ xinject_g2 c2 IINJ sky130_fd_pr__pfet_01v8 ad=2.1 pd=7.4 as=1.05 ps=3.7 w=3 l=0.15
Cw42 IINJ c2 8.7457e-16
Cw46 IINJ xinject_g2 7.3227e-16
.ends assilo_core

.subckt tail_dac VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IINJ ICMP1 ICMP2 BIAS_READY
cwire_IINJ IINJ VSS 5f
.ends tail_dac
