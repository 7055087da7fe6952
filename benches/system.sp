ASSILO whole circuit with the acquisition logic
.include ../spice/assilo_core.spice
.include ../spice/assilo.spice
.include fixture.inc

* The search starts when RST_N rises at 1 us and ends near 107 us. PD then powers the macro down
* from 109.5 us to 111.5 us, and the lock is judged over the 150 reference cycles that follow.

vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
vlogic vddl 0 {vdd}
xbias vdd ibias bias_source
vvref vref_source 0 {vref}
rvref vref_source vref 2k

vref refs 0 pulse(0 {vdd} 0 0.5n 0.5n 30.75n 62.5n)
vrefb refbs 0 pulse({vdd} 0 0 0.5n 0.5n 30.75n 62.5n)
rref refs ref 500
rrefb refbs refb 500
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 109.5u 0 109.5005u {vdd} 111.5u {vdd} 111.5005u 0)
rpd pds pd 500
vreset resets 0 pwl(0 0 1u 0 1.0005u {vdd})
rreset resets rst_n 500

xmacro vdd_macro 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out assilo
xload out vddl out_buffered out_load

* acquisition logic
abridge_in [rst_n pd out_buffered ref] [rst_n_d pd_d out_d ref_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [rst_n_d pd_d out_d ref_d] [ready_d inj_en_d trim4_d trim3_d trim2_d trim1_d trim0_d] acquire
.model acquire d_cosim simulation="$ROOT/build/cosim/acquire_cosim.so" delay=10p
abridge_out [ready_d inj_en_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [ready inj_en_a trim4_a trim3_a trim2_a trim1_a trim0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* logic output cells
* READY only reaches the bench, so it is read at its bridge.
xbuffer_inj_en inj_en_a 0 0 vddl vddl inj_en sky130_fd_sc_hd__buf_2
xbuffer_trim4 trim4_a 0 0 vddl vddl trim4 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim3_a 0 0 vddl vddl trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim2_a 0 0 vddl vddl trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim1_a 0 0 vddl vddl trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_a 0 0 vddl vddl trim0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* ngspice lowers trtol to 1 for the whole run because of the XSPICE devices, so it is set back to 2
* here with a 0.8 ns maximum step, which holds the period within 0.2% of a 0.1 ns run.
set xtrtol=2
save v(out) v(ref) v(pd) v(ready) v(inj_en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 121.5u 0 0.8n
write system.raw v(out) v(ref) v(pd) v(ready) v(inj_en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
