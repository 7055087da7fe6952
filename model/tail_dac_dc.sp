ASSILO model bench, tail DAC currents at the trim characteristic's codes

* The runner inserts the includes after the title line.

.param b0=0 b1=0 b2=0 b3=0 b4=0

xdut vdd 0 ibias pd trim4 trim3 trim2 trim1 trim0 itail iinj icmp1 icmp2 ready tail_dac

vsupply vdd 0 {vdd}
xbias vdd ibias bias_source

* digital inputs through 500 ohm
rpd 0 pd 500
vt0 t0in 0 {vdd*b0}
rt0 t0in trim0 500
vt1 t1in 0 {vdd*b1}
rt1 t1in trim1 500
vt2 t2in 0 {vdd*b2}
rt2 t2in trim2 500
vt3 t3in 0 {vdd*b3}
rt3 t3in trim3 500
vt4 t4in 0 {vdd*b4}
rt4 t4in trim4 500

* steering and injection switches into a capacitor held at mid-ramp
* The switches are the core's own sizes, on at 0 V gate, so the outputs sit where they sit while a
* capacitor charges.
xsw itd 0 itail itail sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xswi iid 0 iinj iinj sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
vitd itd 0 0.25
viid iid 0 0.25

* comparator bias diodes
xcd1 c1d c1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic1 c1d icmp1 0
xcd2 c2d c2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic2 c2d icmp2 0

* ready load
xload ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code 0 1 2 4 8 16
  let bits = $code
  let bit0 = bits - 2*floor(bits/2)
  let bit1 = floor(bits/2) - 2*floor(bits/4)
  let bit2 = floor(bits/4) - 2*floor(bits/8)
  let bit3 = floor(bits/8) - 2*floor(bits/16)
  let bit4 = floor(bits/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  op
  let itail = i(vitd)
  let iinj = i(viid)
  wrdata tail_dac_code{$code}.txt itail iinj
end
.endc
.end
