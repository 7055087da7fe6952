free-running period of the oscillator core on bench currents
.include ../spice/assilo_core.spice
.include fixture.inc

* current source
* The cascoded PMOS mirror of bias_source with its output pair copied ratio times, so that the
* core sees a source of the same kind and compliance as the tail DAC's legs.
.subckt source_mirror VDD OUT ratio=1
iref gate 0 {unit}
icascode cascode 0 {unit}
xbias cascode cascode VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 n1 gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 gate cascode n1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 n3 gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m={ratio} ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 OUT cascode n3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m={ratio} ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* current sink
* the low-voltage cascoded NMOS mirror of the comparator bench
.subckt sink_mirror VDD OUT
iref VDD nref {unit}
icascode VDD nbc {unit}
xmc1 nref nbc nx1 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 nx1 nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 nx2 nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 OUT nbc nx2 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbc nbc nbc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* bias currents
* Each mirror copies 2.1 uA, so the core sees the tail DAC's code-16 currents at tt: 42 uA of tail,
* a fifth of it for injection, and 2.1 uA for each comparator.
.param unit={1.05*ibias}

xtail vdd itail source_mirror ratio=20
xinject vdd iinj source_mirror ratio=4
xcompare1 vdd icmp1 sink_mirror
xcompare2 vdd icmp2 sink_mirror

* controls through 500 ohm
* The core wakes as in the macro: power-down holds both capacitors discharged and the latch at
* Q = 0, then falls, and BIAS_READY releases the capacitors. The core runs free until 1 us, when
* injection is enabled and the complementary reference starts at 16 MHz with 0.5 ns edges.
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rpd pd_source pd 500
vready ready_source 0 pwl(0 0 40n 0 40.5n {vdd})
rready ready_source bias_ready 500
vinj inj_source 0 pwl(0 0 1u 0 1.0005u {vdd})
rinj inj_source inj_en 500
vreference ref_source 0 pulse(0 {vdd} 1u 0.5n 0.5n 30.75n 62.5n)
rref ref_source ref 500
vreferenceb refb_source 0 pulse({vdd} 0 1u 0.5n 0.5n 30.75n 62.5n)
rrefb refb_source refb 500

xcore vdd 0 vref itail iinj icmp1 icmp2 bias_ready ref refb inj_en pd out assilo_core
xload out vddl out_buffered out_load

.control
set num_threads=1
save v(out) v(vdd) v(vref) v(vref_source)
tran 0.25n 2u
let half = 0.5*v(vdd)[0]
meas tran first when v(out)=$&half rise=3
meas tran last when v(out)=$&half rise=9
let period_ns = (last - first)/6*1e9
let freq_mhz = 1e3/period_ns
print period_ns freq_mhz

* VREF disturbance
* The largest excursion of VREF from its source while running free and, after 0.2 us of
* pull-in, while injecting.
let vref_error = v(vref) - v(vref_source)
meas tran free_high max vref_error from=0.5u to=1u
meas tran free_low min vref_error from=0.5u to=1u
meas tran inject_high max vref_error from=1.2u to=2u
meas tran inject_low min vref_error from=1.2u to=2u
let vref_free_mv = 1e3*max(free_high, -free_low)
let vref_inject_mv = 1e3*max(inject_high, -inject_low)
print vref_free_mv vref_inject_mv
.endc
.end
