ASSILO model bench, one lock trial at a fixed code

* The runner inserts the includes and the parameters b0 to b4 (the trim bits), fref and run_time
* after the title line, and runs each trial in a folder of its own.

.csparam run_time={run_time}

* supplies and bias
vsupply vdd 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference, enable and power-down
vref refs 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
vrefb refbs 0 pulse({vdd} 0 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
rref refs ref 500
rrefb refbs refb 500
vinj injs 0 {vdd}
rinj injs inj_en 500
vpd pds 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rpd pds pd 500

* trim code through 500 ohm
vt4 trim4_level 0 {vdd*b4}
vt3 trim3_level 0 {vdd*b3}
vt2 trim2_level 0 {vdd*b2}
vt1 trim1_level 0 {vdd*b1}
vt0 trim0_level 0 {vdd*b0}
rt4 trim4_level trim4 500
rt3 trim3_level trim3 500
rt2 trim2_level trim2 500
rt1 trim1_level trim1 500
rt0 trim0_level trim0 500

xmacro vdd 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xload out vdd out_buffered out_load

.control
set num_threads=1
save v(out) v(ref) v(pd)
tran 1n $&run_time
write lock_trial.raw v(out) v(ref) v(pd)
.endc
.end
