ASSILO model bench, free-running run from wake with one supply step

* The runner inserts the includes and the parameters b0 to b4 (the trim bits), step_time,
* step_supply and run_time after the title line.

.csparam run_time={run_time}

* supplies and bias
* The supply steps once the first frequency has been read, and the trim inputs and the logic
* supply follow it.
vsupply vdd 0 pwl(0 {vdd} {step_time} {vdd} {step_time+10n} {step_supply})
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference held still, injection off
rref 0 ref 500
rrefb vdd refb 500
rinj 0 inj_en 500
vpd pds 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
rpd pds pd 500

* trim code through 500 ohm
et4 trim4_level 0 vdd 0 {b4}
et3 trim3_level 0 vdd 0 {b3}
et2 trim2_level 0 vdd 0 {b2}
et1 trim1_level 0 vdd 0 {b1}
et0 trim0_level 0 vdd 0 {b0}
rt4 trim4_level trim4 500
rt3 trim3_level trim3 500
rt2 trim2_level trim2 500
rt1 trim1_level trim1 500
rt0 trim0_level trim0 500

xmacro vdd 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xload out vdd out_buffered out_load

.control
set num_threads=1
save v(out) v(pd) v(vref) v(vdd) v(xmacro.xcore.c1) v(xmacro.xcore.c2)
tran 1n $&run_time
write free_run.raw v(out) v(pd) v(vref) v(vdd) v(xmacro.xcore.c1) v(xmacro.xcore.c2)
.endc
.end
