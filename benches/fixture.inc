* bias current source
* A low-voltage cascoded PMOS mirror on the macro's supply sources IBIAS, as the microcontroller's
* bias block would. The cascode gate has a diode of its own, because two stacked diodes would need
* more than the 1.62 V supply. The mirror pair is 128 um2 a device, about 0.6% of current sigma,
* so that mismatch samples show the macro's own spread rather than the bench's.
.subckt bias_source VDD IBIAS
iref gate 0 {ibias}
icascode cascode 0 {ibias}
xbias cascode cascode VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 n1 gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 gate cascode n1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 n3 gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 IBIAS cascode n3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* output load
.subckt out_load OUT VDDL BUFFERED
xbuf OUT 0 0 VDDL VDDL BUFFERED sky130_fd_sc_hd__clkbuf_4
cout OUT 0 50f
cbuffered BUFFERED 0 20f
.ends

* static trim code through 500 ohm
.subckt trim_drive TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 code=16 level=1.8
v4 s4 0 {level*floor(code/16)}
v3 s3 0 {level*(floor(code/8)-2*floor(code/16))}
v2 s2 0 {level*(floor(code/4)-2*floor(code/8))}
v1 s1 0 {level*(floor(code/2)-2*floor(code/4))}
v0 s0 0 {level*(code-2*floor(code/2))}
r4 s4 TRIM4 500
r3 s3 TRIM3 500
r2 s2 TRIM2 500
r1 s1 TRIM1 500
r0 s0 TRIM0 500
.ends
