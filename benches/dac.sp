ASSILO trim characteristic
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

* Codes count up from 0 to 31, one every 0.8 us after the first 0.8 us. Each code is read from
* 0.3 us after its change to the end of its slot, and code 0 over the last 0.5 us of its 1.6 us.
.param slot=0.8u
.param offset=0.8u

vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* The reference is held still, because with injection off its edges only add time points, and
* they made single periods up to 0.15% short.
vref refs 0 0
vrefb refbs 0 {vdd}
rref refs ref 500
rrefb refbs refb 500
rinj 0 inj_en 500
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pds pd 500

* trim count
vt0 t0s 0 pulse(0 {vdd} {offset+slot} 0.5n 0.5n {slot-0.5n} {2*slot})
vt1 t1s 0 pulse(0 {vdd} {offset+2*slot} 0.5n 0.5n {2*slot-0.5n} {4*slot})
vt2 t2s 0 pulse(0 {vdd} {offset+4*slot} 0.5n 0.5n {4*slot-0.5n} {8*slot})
vt3 t3s 0 pulse(0 {vdd} {offset+8*slot} 0.5n 0.5n {8*slot-0.5n} {16*slot})
vt4 t4s 0 pulse(0 {vdd} {offset+16*slot} 0.5n 0.5n {16*slot-0.5n} {32*slot})
rt0 t0s trim0 500
rt1 t1s trim1 500
rt2 t2s trim2 500
rt3 t3s trim3 500
rt4 t4s trim4 500

xmacro vdd_macro 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xload out vddl out_buffered out_load

.control
set num_threads=1
save v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 26.4u
write dac.raw v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
