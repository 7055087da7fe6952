ASSILO model bench, split of the injection tail with injection off

* The runner inserts the includes after the title line.

.param capacitor=0.25
.csparam vref_level={vref}

xdut vdd 0 ibias pd trim4 trim3 trim2 trim1 trim0 itail iinj icmp1 icmp2 ready tail_dac
xinject vdd 0 iinj ref refb inj_en pd c1 c2 injection_pair

vsupply vdd 0 {vdd}
xbias vdd ibias bias_source

* inputs through 500 ohm, code 16, injection off
rpd 0 pd 500
rt0 0 trim0 500
rt1 0 trim1 500
rt2 0 trim2 500
rt3 0 trim3 500
rt4 vdd trim4 500
rref 0 ref 500
rrefb 0 refb 500
rinj 0 inj_en 500

* C1 charging at a point of its ramp, C2 held in reset
vc1 c1 0 {capacitor}
vc2 c2 0 0
xsw itd 0 itail itail sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
vitd itd 0 {capacitor}

* comparator bias diodes
xcd1 icmp1 icmp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2 icmp2 icmp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach level 0.1 0.3 0.5 0.7 0.9
  let point = $level * $&vref_level
  alterparam capacitor = $&point
  reset
  op
  let charging = i(vc1)
  let reset = i(vc2)
  wrdata injection_split_{$level}.txt charging reset
end
.endc
.end
