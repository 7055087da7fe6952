ASSILO wake from power-down
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

.param tcode=16
.param reference=1
.param fref=16e6
.param injection=0
.param eighths=0
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference, enable and power-down
vref refs 0 pulse(0 {vdd*reference} {eighths/(8*fref)} 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
vrefb refbs 0 pulse({vdd} {vdd*(1-reference)} {eighths/(8*fref)} 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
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
save v(out) v(pd)
alterparam injection=1

* release sweep
* PD falls at 100 ns in every run, and REF starts one eighth of its period later in each of the
* eight runs at a frequency. The measurement judges every pulse until OUT has settled to REF, so
* each run lasts 2 us after the release, which holds the slowest pull-in seen (about 1.5 us at
* ss_cold from a release near the unstable phase) and the four settled periods that it checks.
foreach frequency 15.4 16.0 16.6
  let hertz = $frequency * 1e6
  alterparam fref = $&hertz
  foreach eighth 0 1 2 3 4 5 6 7
    alterparam eighths = $eighth
    reset
    tran 1n 2.1u
    write wake_{$frequency}_{$eighth}.raw v(out) v(pd)
  end
end
.endc
.end
