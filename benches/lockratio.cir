* single-injection variant
* The same core, but the injection pair's second output is dumped to ground, so only C1 sees the
* reference. The product has no such mode.
.subckt single_core VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT
xcaps VSS VREF C1 C2 RST1 RST2 timing_caps
xcompare1 VDD VSS C1 VREF ICMP1 PD TRIP1_N comparator
xcompare2 VDD VSS C2 VREF ICMP2 PD TRIP2_N comparator
xlatch VDD VSS TRIP2_N TRIP1_N PD Q QB OUT sr_latch
xsteer VDD VSS ITAIL Q QB PD BIAS_READY C1 C2 RST1 RST2 steering
xinject VDD VSS IINJ REF REFB INJ_EN PD C1 VSS injection_pair
.ends

.subckt single_macro VDD VSS VREF IBIAS REF REFB PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INJ_EN OUT
xbias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IINJ ICMP1 ICMP2 BIAS_READY tail_dac
xcore VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT single_core
.ends

* The trim stays at code 16, which the benches' own search returns at tt, the one corner of this row.
.param tcode=16
.param injection=0
.param fref=16e6
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

* reference
vref refs 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
vrefb refbs 0 pulse({vdd} 0 0 0.5n 0.5n {0.5/fref-0.5n} {1/fref})
rref refs ref 500
rrefb refbs refb 500

* enable, power-down and trim
vinj injs 0 {vdd*injection}
rinj injs inj_en 500
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pds pd 500
xtrim trim4 trim3 trim2 trim1 trim0 trim_drive code={tcode} level={vdd}

xload out vddl out_buffered out_load
