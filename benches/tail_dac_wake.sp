tail_dac wake bench: power-down current, restart, bias ready and trim settling

.param vsup={vdd}
.param tpd=1u
.param ttrim=2.5u

xdut vdd_dut 0 ibias pd trim4 trim3 trim2 trim1 trim0 itail iinj icmp1 icmp2 ready tail_dac

* supplies
vdut vdd_dut 0 {vsup}
vbench vddb 0 {vsup}

* bias current from a cascoded mirror
iref g1 0 2u
xm1 n1 g1 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 g1 gc n1 vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 n3 g1 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 ibias gc n3 vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 gc gc vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
icas gc 0 2u

* power-down falls at tpd, code 16 then 15 at ttrim
vpd pdin 0 pwl(0 {vsup} {tpd} {vsup} {tpd+0.5n} 0)
rpd pdin pd 500
vt0 t0in 0 pwl(0 0 {ttrim} 0 {ttrim+0.5n} {vsup})
rt0 t0in trim0 500
vt1 t1in 0 pwl(0 0 {ttrim} 0 {ttrim+0.5n} {vsup})
rt1 t1in trim1 500
vt2 t2in 0 pwl(0 0 {ttrim} 0 {ttrim+0.5n} {vsup})
rt2 t2in trim2 500
vt3 t3in 0 pwl(0 0 {ttrim} 0 {ttrim+0.5n} {vsup})
rt3 t3in trim3 500
vt4 t4in 0 pwl(0 {vsup} {ttrim} {vsup} {ttrim+0.5n} 0)
rt4 t4in trim4 500

* steering and injection switches
xsw itd 0 itail vddb sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
vitd itd 0 0.25
xswi iid 0 iinj vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
viid iid 0 0.25

* comparator bias diodes
xcd1 c1d c1d vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic1 c1d icmp1 0
xcd2 c2d c2d vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic2 c2d icmp2 0

* ready load
xload ready 0 0 vddb vddb rdyb sky130_fd_sc_hd__inv_1

.save v(vddb) v(pd) v(ready) i(vitd) i(viid) i(vdut)

* gear integration, the trapezoidal rule rings on the switch current at every step
.option method=gear
.control
set num_threads=1
tran 0.2n 3.5u
let half = v(vddb)[0]/2
meas tran ipd avg i(vdut) from=0.9u to=1u
meas tran tpdf when v(pd)=$&half fall=1
meas tran trdy when v(ready)=$&half rise=1
meas tran it_ready find i(vitd) when v(ready)=$&half rise=1
meas tran it_final avg i(vitd) from=2.3u to=2.5u
meas tran ij_final avg i(viid) from=2.3u to=2.5u
meas tran isup avg i(vdut) from=2.3u to=2.5u
meas tran it_trim find i(vitd) at=3u
meas tran it_trim_final avg i(vitd) from=3.4u to=3.5u
let outside = (abs(i(vitd)/it_final - 1) gt 0.01)*(time gt 1u)*(time lt 2.5u)
let tin = vecmax(outside*time)
let pd_current_na = abs(ipd)*1e9
let bias_ready_ns = (trdy - tpdf)*1e9
let itail_error_pct = 100*abs(it_ready/it_final - 1)
let itail_1pct_ns = (tin - tpdf)*1e9
let trim_settle_pct = 100*abs(it_trim/it_trim_final - 1)
let supply_ua = (abs(isup) - it_final - ij_final)*1e6
print pd_current_na bias_ready_ns itail_error_pct itail_1pct_ns trim_settle_pct supply_ua
.endc
.end
