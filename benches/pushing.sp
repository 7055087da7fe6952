ASSILO free-running frequency across the supply range
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

.param tcode=16
.param reference=1
.param fref=16e6
.param supply={vdd}
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {supply}
vmacro vdd vdd_macro 0
vlogic vddl 0 {supply}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference, enable and power-down
vref refs 0 pulse(0 {supply*reference} 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
vrefb refbs 0 pulse({supply} {supply*(1-reference)} 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
rref refs ref 500
rrefb refbs refb 500
vinj injs 0 0
rinj injs inj_en 500
vpd pds 0 pwl(0 {supply} 100n {supply} 100.5n 0)
rpd pds pd 500
xtrim trim4 trim3 trim2 trim1 trim0 trim_drive code={tcode} level={supply}

xmacro vdd_macro 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xload out vddl out_buffered out_load

.include trim_search.ctl

.control
set num_threads=1
save v(out)
alterparam reference=0
alterparam supply=1.62
reset
tran 1n 2u
write pushing_1v62.raw v(out)
alterparam supply=1.8
reset
tran 1n 2u
write pushing_1v80.raw v(out)
alterparam supply=1.98
reset
tran 1n 2u
write pushing_1v98.raw v(out)
.endc
.end
