comparator delay, tail current, trip margin and offset

.param vsup=1.62
.param tsw=200n
.param islow=44u
.param treset=62n

* supplies
* The bias reference runs at the corner's supply while the comparator and its load step
* between 1.62 and 1.98 V.
vdd vdd 0 {vsup}
vddl vddl 0 {vsup}
vddb vddb 0 {vdd}

* reference through its source resistance
vrefsrc vref_src 0 {vref}
rref vref_src vref 2k

* timing capacitor at IN, charged by the ramp current and emptied by its reset switch
xcaps 0 vref in spare rst1 rst2 timing_caps
iramp 0 in pwl(0 44u {tsw} 44u {tsw+1n} {islow})
vrst1 rst1_src 0 pwl(0 {vsup} 5n {vsup} 5.5n 0 {treset} 0 {treset+0.5n} {vsup} {treset+4n} {vsup} {treset+4.5n} 0)
rrst1 rst1_src rst1 500
vrst2 rst2_src 0 {vsup}
rrst2 rst2_src rst2 500

* power-down, raised late in the fast runs with IN above VREF
vpd pd_src 0 pwl(0 0 {treset+6n} 0 {treset+6.5n} {vsup})
rpd pd_src pd 500

* comparator bias sink, a low-voltage cascoded NMOS mirror
ibias vddb nref {ibias}
xmc1 nref nbc nx1 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 nx1 nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 nx2 nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 icmp_meter nbc nx2 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vicmp icmp icmp_meter 0
ibc vddb nbc {ibias}
xmbc nbc nbc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drawn comparator, loaded by its latch input
* The bench script writes comparator_drawn from the extracted core at each run, with the wiring of
* every comparator net, and latch_input as the latch gate that the comparator drives there.
xdut vdd 0 in vref icmp pd trip_n comparator_drawn
xload vddl 0 trip_n latch_input

.control
set num_threads=1
save vdd in vref trip_n xdut.stage vdd#branch vicmp#branch

* fast ramp at the low supply
tran 10p 110n
let half = 0.5*v(vdd)[0]
meas tran tin when v(in)=v(vref) rise=1
meas tran ttrip when v(trip_n)=$&half fall=1
meas tran vtrip find v(xdut.stage) when v(trip_n)=$&half fall=1
meas tran vhigh max v(xdut.stage) from=40n to=62n
meas tran pdmin min v(trip_n) from=100n to=110n
let delay_ns_1v62 = (ttrip - tin)*1e9
let fs_margin_mv_1v62 = (vhigh - vtrip)*1e3
let pd_trip_n_1v62 = pdmin
print delay_ns_1v62 fs_margin_mv_1v62 pd_trip_n_1v62

* fast ramp at the high supply
alterparam vsup=1.98
reset
tran 10p 110n
let half = 0.5*v(vdd)[0]
meas tran tin when v(in)=v(vref) rise=1
meas tran ttrip when v(trip_n)=$&half fall=1
meas tran vtrip find v(xdut.stage) when v(trip_n)=$&half fall=1
meas tran vhigh max v(xdut.stage) from=40n to=62n
meas tran pdmin min v(trip_n) from=100n to=110n
let delay_ns_1v98 = (ttrip - tin)*1e9
let fs_margin_mv_1v98 = (vhigh - vtrip)*1e3
let pd_trip_n_1v98 = pdmin
print delay_ns_1v98 fs_margin_mv_1v98 pd_trip_n_1v98

* slow ramp at the low supply, for the offset and the quiescent tail current
* The supply current is read at 150 ns, with IN about 0.1 V below VREF, where the first stage is low and
* the inverter draws no crossover current.
alterparam vsup=1.62
alterparam tsw=20n
alterparam islow=100n
alterparam treset=20u
reset
tran 1n 8u
let half = 0.5*v(vdd)[0]
meas tran vin find v(in) when v(trip_n)=$&half fall=1
meas tran vr find v(vref) when v(trip_n)=$&half fall=1
meas tran idd find vdd#branch at=150n
meas tran isink find vicmp#branch at=150n
let offset_mv = (vin - vr)*1e3
let tail_ua_1v62 = (-idd - isink)*1e6
print offset_mv tail_ua_1v62

* slow ramp at the high supply
alterparam vsup=1.98
reset
tran 1n 8u
let half = 0.5*v(vdd)[0]
meas tran vin find v(in) when v(trip_n)=$&half fall=1
meas tran vr find v(vref) when v(trip_n)=$&half fall=1
meas tran idd find vdd#branch at=150n
meas tran isink find vicmp#branch at=150n
let offset_mv_1v98 = (vin - vr)*1e3
let tail_ua_1v98 = (-idd - isink)*1e6
print offset_mv_1v98 tail_ua_1v98
.endc

.end
