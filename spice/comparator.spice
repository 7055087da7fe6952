.subckt comparator VDD VSS IN VREF ICMP PD TRIP_N

* bias diode
* 2 uA at 0.25 uA per square, so ICMP stays near 0.4 V at ss and -40 C for the sink's cascode
xbias ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail source
* six copies of the diode for 12 uA, with 0.2 V of VSD left at ss, -40 C and 1.62 V
xtail TAIL ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* minimum length for the low threshold bin, 15 um2 each for 1.5 mV of offset sigma per side
xina INA IN TAIL VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xinb INB VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* pair cascodes
* The gates sit at VSS, so the pair drains rest one cascode VSG above ground. L 0.18 puts that
* VSG between the mirror diode and the common source from ff, 85 C to ss, -40 C, and the
* cascodes hide the pair's drain capacitance and its short-channel output conductance.
xcasa MIRROR VSS INA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasb STAGE VSS INB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* 4 um2 each holds the mirror to about 1 mV of offset sigma, and more area slows its pole
xmira MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirb STAGE MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* skewed inverter
* short NMOS against a weak PMOS puts the trip below the mirror level, far under the stage's high level
xinvn TRIP_N STAGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp TRIP_N STAGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down inverter
* minimum NMOS, since PD is static, and a 0.25 um PMOS, which leaks far less than a 0.15 um one
* while it is off in power-down
xpdn PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp PD_N PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.25 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* power-down clamps
* minimum devices, which only hold ICMP at VDD and STAGE at VSS while the bias is off
xpullup ICMP PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp STAGE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
