ASSILO supply power, locked at 16 MHz
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

.param tcode=16
.param reference=1
.param fref=16e6
.param injection=0
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference, enable and power-down
vref refs 0 pulse(0 {vdd*reference} 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
vrefb refbs 0 pulse({vdd} {vdd*(1-reference)} 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
rref refs ref 500
rrefb refbs refb 500
vinj injs 0 {vdd*injection}
rinj injs inj_en 500
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pds pd 500
xtrim trim4 trim3 trim2 trim1 trim0 trim_drive code={tcode} level={vdd}

xmacro vdd_macro 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xload out vddl out_buffered out_load

.include trim_search.ctl

.control
set num_threads=1
save v(out) v(ref) i(vmacro)
alterparam injection=1
reset
tran 1n 6u
write power.raw v(out) v(ref) i(vmacro)
.endc
.end
