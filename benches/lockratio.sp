ASSILO lock range, complementary against single injection
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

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
.param fdouble=16e6
.param fsingle=16e6
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
xbias_single vdd ibias_single bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k
rvref_single vref_source vref_single 2k

* references, one for each variant
vref refs 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fdouble-0.5n} {1/fdouble})
vrefb refbs 0 pulse({vdd} 0 0 0.5n 0.5n {0.5/fdouble-0.5n} {1/fdouble})
rref refs ref 500
rrefb refbs refb 500
vref_single refs_single 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fsingle-0.5n} {1/fsingle})
vrefb_single refbs_single 0 pulse({vdd} 0 0 0.5n 0.5n {0.5/fsingle-0.5n} {1/fsingle})
rref_single refs_single ref_single 500
rrefb_single refbs_single refb_single 500

* enable, power-down and trim
vinj injs 0 {vdd*injection}
rinj injs inj_en 500
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rpd pds pd 500
xtrim trim4 trim3 trim2 trim1 trim0 trim_drive code={tcode} level={vdd}

xmacro vdd 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xsingle vdd 0 vref_single ibias_single ref_single refb_single pd trim4 trim3 trim2 trim1 trim0 inj_en out_single single_macro
xload out vddl out_buffered out_load
xload_single out_single vddl out_single_buffered out_load

.control
set num_threads=1
save v(out) v(ref) v(out_single) v(ref_single) v(pd)

* free-running frequencies
tran 1n 1.6u
meas tran free_first when v(out)=$&half rise=5
meas tran free_last when v(out)=$&half rise=13
meas tran free_single_first when v(out_single)=$&half rise=5
meas tran free_single_last when v(out_single)=$&half rise=13
write lockratio_free.raw v(out) v(out_single)
let free_double = 8 / (free_last - free_first)
let free_single = 8 / (free_single_last - free_single_first)
set free_double = "$&free_double"
set free_single = "$&free_single"

* lock edges by bisection
* Each trial runs both variants, each at the middle of its own bracket, and writes its waveforms
* for the post. Three trials a side keep this stretch row inside the CI budget, so the brackets
* sit around the edges that the first design showed (-7% and over +9% with complementary
* injection, -3% and +6% with a single one), and the post fails if an edge falls outside them.
* A variant counts as locked here when its phase against the reference moves less
* than a quarter cycle from reference cycle 17 to cycle 47.
alterparam injection=1
foreach side 1 2
  if $side = 1
    let inner_double = $free_double * 1.06
    let inner_single = $free_single * 1.03
    let outer_double = $free_double * 1.16
    let outer_single = $free_single * 1.08
  else
    let inner_double = $free_double * 0.96
    let inner_single = $free_single * 0.98
    let outer_double = $free_double * 0.9
    let outer_single = $free_single * 0.95
  end
  set locked_double = "$&inner_double"
  set locked_single = "$&inner_single"
  set open_double = "$&outer_double"
  set open_single = "$&outer_single"
  set trial = 1
  repeat 3
    let middle_double = ($locked_double + $open_double) / 2
    let middle_single = ($locked_single + $open_single) / 2
    set try_double = "$&middle_double"
    set try_single = "$&middle_single"
    alterparam fdouble = $try_double
    alterparam fsingle = $try_single
    reset
    tran 1n 3.4u
    meas tran double_ref_a when v(ref)=$&half rise=17
    meas tran double_ref_b when v(ref)=$&half rise=47
    meas tran double_out_a when v(out)=$&half rise=1 td=$&double_ref_a
    meas tran double_out_b when v(out)=$&half rise=31 td=$&double_ref_a
    meas tran single_ref_a when v(ref_single)=$&half rise=17
    meas tran single_ref_b when v(ref_single)=$&half rise=47
    meas tran single_out_a when v(out_single)=$&half rise=1 td=$&single_ref_a
    meas tran single_out_b when v(out_single)=$&half rise=31 td=$&single_ref_a
    write lockratio_{$side}_{$trial}.raw v(out) v(ref) v(out_single) v(ref_single) v(pd)
    let drift_double = abs((double_out_b - double_ref_b) - (double_out_a - double_ref_a)) * 30 / (double_ref_b - double_ref_a)
    let drift_single = abs((single_out_b - single_ref_b) - (single_out_a - single_ref_a)) * 30 / (single_ref_b - single_ref_a)
    if drift_double < 0.25
      set locked_double = $try_double
    else
      set open_double = $try_double
    end
    if drift_single < 0.25
      set locked_single = $try_single
    else
      set open_single = $try_single
    end
    let next_trial = $trial + 1
    set trial = "$&next_trial"
  end
end
.endc
.end
