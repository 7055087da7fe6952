ASSILO spare trim codes
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

* Codes 0, 2, 29 and 31 follow each other free-running. Code 0 holds until 1.05 us to cover the
* wake, and each later code holds for 0.75 us, of which the last 0.45 us are measured.
.param first=1.05u
.param slot=0.75u

vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference held still, injection off
rref 0 ref 500
vrefb refbs 0 {vdd}
rrefb refbs refb 500
rinj 0 inj_en 500
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pds pd 500

* code 0, then 2, 29 and 31
vt0 t0s 0 pwl(0 0 {first+slot} 0 {first+slot+0.5n} {vdd})
vt1 t1s 0 pwl(0 0 {first} 0 {first+0.5n} {vdd} {first+slot} {vdd} {first+slot+0.5n} 0
+ {first+2*slot} 0 {first+2*slot+0.5n} {vdd})
vt2 t2s 0 pwl(0 0 {first+slot} 0 {first+slot+0.5n} {vdd})
vt3 t3s 0 pwl(0 0 {first+slot} 0 {first+slot+0.5n} {vdd})
vt4 t4s 0 pwl(0 0 {first+slot} 0 {first+slot+0.5n} {vdd})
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
tran 1n 3.3u
write trim_spare.raw v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
rusage all
.endc
.end
