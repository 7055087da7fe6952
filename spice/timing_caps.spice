.subckt timing_caps VSS VREF C1 C2 RST1 RST2

* timing capacitor 1, four units
* 16.05 um square units give 2.10 pF per capacitor with the 0.15 um edge growth, which with the
* comparator, the switch and the drawn core's wiring centres code 16 near 16 MHz at tt
xc1a C1 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05
xc1b C1 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05
xc1c C1 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05
xc1d C1 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05

* timing capacitor 2, four units
xc2a C2 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05
xc2b C2 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05
xc2c C2 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05
xc2d C2 VSS sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05

* reset switches
* W 2 um at minimum length empties 2.5 pF within a few ns at ss and -40 C
xm1 C1 RST1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 C2 RST2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference decoupling
* 1 pF against the 2 kOhm source filters comparator kickback on VREF
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends
