.subckt injection_pair VDD VSS IINJ REF REFB INJ_EN PD C1 C2

* enable
* Every PMOS here but the pair is 0.25 um long, because at 0.15 um pfet_01v8 leaks about 50 nA per um at ff and 85 C in power-down.
xpdp pdn PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small static logic
xpdn pdn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small static logic
xenp1 enn INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small static logic
xenp2 enn pdn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small static logic
xenn1 enn INJ_EN enx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice minimum width
xenn2 enx pdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice minimum width
xeip en enn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small static logic
xein en enn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small static logic

* reference gates
* REF and REFB meet the enable in the first gate, so a running reference toggles no internal node while disabled or powered down.
xr1p1 g1n REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small input load on the reference
xr1p2 g1n en VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small input load on the reference
xr1n1 g1n REF r1x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice minimum width
xr1n2 r1x en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice minimum width
xr2p1 g2n REFB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ mirror of the REF side
xr2p2 g2n en VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ mirror of the REF side
xr2n1 g2n REFB r2x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the REF side
xr2n2 r2x en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the REF side

* gate drivers
xg1p g1 g1n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ three times the nmos for even edges at 0.25 um
xg1n g1 g1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the switch gate in a fraction of a ns
xg2p g2 g2n VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ mirror of the REF side
xg2n g2 g2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ mirror of the REF side

* injection pair
* The pair shares an n-well tied to IINJ, so body effect does not raise VSG and eat the DAC's headroom.
xm1 C1 g1 IINJ IINJ sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide and short to keep VSG low at ss and -40 C
xm2 C2 g2 IINJ IINJ sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xm1 for an even split when disabled

.ends
