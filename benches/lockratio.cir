* single-injection macro
* The bench builds assilo_core_single from the extracted core, with the second injection device's
* C2 terminal moved to its own net, and feeds C2 the mean of that device's current through the mirror
* leg below. The mirror leg is a bench fixture, and the product has no such mode.
.subckt single_macro VDD VSS VREF IBIAS REF REFB PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INJ_EN OUT
xbias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IINJ ICMP1 ICMP2 BIAS_READY tail_dac
xcore VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT INJECT2 C2 assilo_core_single
xfeed VDD VSS INJECT2 C2 c2_feed
.ends

* mirror leg
* The input diode and its capacitor average the square-wave current of the second injection device,
* and a second RC section takes the reference-rate ripple off the output gate, so C2 receives a
* steady current equal to the mean that complementary injection would give it.
.subckt c2_feed VDD VSS INPUT OUTPUT
xinput INPUT INPUT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long channel for a small error from the drain voltage
xaverage INPUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, a time constant of about two reference periods with the diode
xfilter INPUT GATE VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ about 55 kOhm
xsmooth GATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 0.1 us with the resistor
xsink TURN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xinput
xturn TURN TURN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long channel for a small error from the drain voltage
xsource OUTPUT TURN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xturn
.ends

* The trim stays at code 16, which the benches' own search returns at tt, the one corner of this row.
.param tcode=16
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
vpd pds 0 pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
rpd pds pd 500
xtrim trim4 trim3 trim2 trim1 trim0 trim_drive code={tcode} level={vdd}

xload out vddl out_buffered out_load
