tail_dac wake bench: power-down current, restart, bias ready at codes 0, 16 and 31, and trim settling

.param vsup={vdd}
.param tpd=1u
.param ttrim=2.5u
.param w0=0 w1=0 w2=0 w3=0 w4=1
.param n0=1 n1=1 n2=1 n3=1 n4=0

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

* power-down falls at tpd, the wake code (w bits) then the next code (n bits) at ttrim
vpd pdin 0 pwl(0 {vsup} {tpd} {vsup} {tpd+0.5n} 0)
rpd pdin pd 500
vt0 t0in 0 pwl(0 {vsup*w0} {ttrim} {vsup*w0} {ttrim+0.5n} {vsup*n0})
rt0 t0in trim0 500
vt1 t1in 0 pwl(0 {vsup*w1} {ttrim} {vsup*w1} {ttrim+0.5n} {vsup*n1})
rt1 t1in trim1 500
vt2 t2in 0 pwl(0 {vsup*w2} {ttrim} {vsup*w2} {ttrim+0.5n} {vsup*n2})
rt2 t2in trim2 500
vt3 t3in 0 pwl(0 {vsup*w3} {ttrim} {vsup*w3} {ttrim+0.5n} {vsup*n3})
rt3 t3in trim3 500
vt4 t4in 0 pwl(0 {vsup*w4} {ttrim} {vsup*w4} {ttrim+0.5n} {vsup*n4})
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
setplot const
let pd_current_na = 0
let bias_ready_ns = 0
let itail_error_code16_pct = 0
let itail_1pct_ns = 0
let trim_settle_pct = 0
let supply_ua = 0
let itail_error_code0_pct = 0
let bias_ready_code0_ns = 0
let itail_error_code31_pct = 0
let bias_ready_code31_ns = 0

* wake at code 16, then code 15 from ttrim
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
let const.pd_current_na = abs(ipd)*1e9
let const.bias_ready_ns = (trdy - tpdf)*1e9
let const.itail_error_code16_pct = 100*abs(it_ready/it_final - 1)
let const.itail_1pct_ns = (tin - tpdf)*1e9
let const.trim_settle_pct = 100*abs(it_trim/it_trim_final - 1)
let const.supply_ua = (abs(isup) - it_final - ij_final)*1e6

* wake at code 0, held
alterparam w4 = 0
alterparam n0 = 0
alterparam n1 = 0
alterparam n2 = 0
alterparam n3 = 0
reset
tran 0.2n 2.5u
let half0 = v(vddb)[0]/2
meas tran tpdf0 when v(pd)=$&half0 fall=1
meas tran trdy0 when v(ready)=$&half0 rise=1
meas tran it_ready0 find i(vitd) when v(ready)=$&half0 rise=1
meas tran it_final0 avg i(vitd) from=2.3u to=2.5u
let const.itail_error_code0_pct = 100*abs(it_ready0/it_final0 - 1)
let const.bias_ready_code0_ns = (trdy0 - tpdf0)*1e9

* wake at code 31, held
alterparam w0 = 1
alterparam w1 = 1
alterparam w2 = 1
alterparam w3 = 1
alterparam w4 = 1
alterparam n0 = 1
alterparam n1 = 1
alterparam n2 = 1
alterparam n3 = 1
alterparam n4 = 1
reset
tran 0.2n 2.5u
let half31 = v(vddb)[0]/2
meas tran tpdf31 when v(pd)=$&half31 fall=1
meas tran trdy31 when v(ready)=$&half31 rise=1
meas tran it_ready31 find i(vitd) when v(ready)=$&half31 rise=1
meas tran it_final31 avg i(vitd) from=2.3u to=2.5u
let const.itail_error_code31_pct = 100*abs(it_ready31/it_final31 - 1)
let const.bias_ready_code31_ns = (trdy31 - tpdf31)*1e9

* worst of the three wakes
setplot const
let errors = vector(3)
let errors[0] = itail_error_code0_pct
let errors[1] = itail_error_code16_pct
let errors[2] = itail_error_code31_pct
let itail_error_pct = vecmax(errors)
print pd_current_na bias_ready_ns itail_error_pct itail_error_code0_pct itail_error_code16_pct itail_error_code31_pct
print bias_ready_code0_ns bias_ready_code31_ns itail_1pct_ns trim_settle_pct supply_ua
.endc
.end
