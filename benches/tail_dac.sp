tail_dac static bench: trim codes, injection ratio, headroom, output compliance and supply

.param vsup={vdd}
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param vgsw=0

xdut vdd_dut 0 ibias pd trim4 trim3 trim2 trim1 trim0 itail iinj icmp1 icmp2 ready tail_dac

* supplies
vdut vdd_dut 0 {vsup}
vbench vddb 0 {vsup}

* bias current from a cascoded mirror
* The mirror pair is 128 um2 a side, so that the bench source holds 2 uA to about 0.6% sigma
* and the samples show the mismatch of the tail DAC itself.
iref g1 0 2u
xm1 n1 g1 vddb vddb sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 g1 gc n1 vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 n3 g1 vddb vddb sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 ibias gc n3 vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 gc gc vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
icas gc 0 2u

* digital inputs through 500 ohm
vpd pdin 0 0
rpd pdin pd 500
vt0 t0in 0 {vsup*b0}
rt0 t0in trim0 500
vt1 t1in 0 {vsup*b1}
rt1 t1in trim1 500
vt2 t2in 0 {vsup*b2}
rt2 t2in trim2 500
vt3 t3in 0 {vsup*b3}
rt3 t3in trim3 500
vt4 t4in 0 {vsup*b4}
rt4 t4in trim4 500

* steering and injection switches, gates moved only for the compliance figures
xsw itd swg itail vddb sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswi iid swg iinj vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vswg swg 0 {vgsw}
vitd itd 0 0.25
viid iid 0 0.25

* comparator bias diodes
xcd1 c1d c1d vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic1 c1d icmp1 0
xcd2 c2d c2d vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vic2 c2d icmp2 0

* ready load
xload ready 0 0 vddb vddb rdyb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
setplot const
let it = vector(32)
let ij = vector(32)
let vsd_leg = 0
let vsd_casc = 0
let vds_nc = 0
let vds_nm = 0
let vref = 0
let vnode = 0
let icmp1 = 0
let icmp2 = 0
let ith = 0
let itl = 0
let ijh = 0
let ijl = 0
let vth = 0
let vtl = 0
let ilo = 0
let ihi = 0
let jlo = 0
let jhi = 0

* every trim code
let code = 0
while code < 32
  let c = const.code
  let bb0 = c - 2*floor(c/2)
  let bb1 = floor(c/2) - 2*floor(c/4)
  let bb2 = floor(c/4) - 2*floor(c/8)
  let bb3 = floor(c/8) - 2*floor(c/16)
  let bb4 = floor(c/16)
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  alterparam b4 = $&bb4
  reset
  op
  let const.it[const.code] = i(vitd)
  let const.ij[const.code] = i(viid)
  if const.code = 31
    let const.vsd_leg = v(vdd_dut) - v(xdut.ut4)
    let const.vsd_casc = v(xdut.ut4) - v(itail)
    let const.vds_nc = v(xdut.vbp) - v(xdut.yr)
    let const.vds_nm = v(xdut.yr)
    let const.vref = v(xdut.vbp)
    let const.vnode = v(itail)
    let const.icmp1 = i(vic1)
    let const.icmp2 = i(vic2)
  end
  let const.code = const.code + 1
end

* output compliance at code 31, switch gates moved so the output nodes span about 0.38 V
alterparam vgsw = 0.05
reset
op
let const.ith = i(vitd)
let const.ijh = i(viid)
let const.vth = v(itail)
alterparam vgsw = -0.35
reset
op
let const.itl = i(vitd)
let const.ijl = i(viid)
let const.vtl = v(itail)

* supply at code 16
alterparam vgsw = 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
alterparam vsup = 1.62
reset
op
let const.ilo = i(vitd)
let const.jlo = i(viid)
alterparam vsup = 1.98
reset
op
let const.ihi = i(vitd)
let const.jhi = i(viid)
setplot const

* code figures
let itail_code0_ua = it[0]*1e6
let itail_code16_ua = it[16]*1e6
let itail_code31_ua = it[31]*1e6
let iinj_code16_ua = ij[16]*1e6
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (it[k+1] - it[k])/it[k]*100
  let k = k + 1
end
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let unit_ua = (it[1] - it[0])*1e6
let step_code0_pct = steps[0]
let inj_ratio_error_pct = 100*vecmax(abs(ij/it/0.2 - 1))
let icmp1_ua = icmp1*1e6
let icmp2_ua = icmp2*1e6
print itail_code0_ua itail_code16_ua itail_code31_ua iinj_code16_ua max_step_pct min_step_pct step_code0_pct unit_ua inj_ratio_error_pct icmp1_ua icmp2_ua

* headroom at code 31 and the bench corner
* The drawn DAC is simulated from its extracted netlist, whose devices carry no schematic names,
* so the headroom is given as the voltage across each device rather than its margin over vdsat.
let vsd_leg_mv = vsd_leg*1000
let vsd_casc_mv = vsd_casc*1000
let vds_ncasc_mv = vds_nc*1000
let vds_nmirror_mv = vds_nm*1000
let vbp_v = vref
let itail_node_v = vnode
print vsd_leg_mv vsd_casc_mv vds_ncasc_mv vds_nmirror_mv vbp_v itail_node_v

* compliance scaled to a 0.4 V output swing, and supply pushing from 1.62 V to 1.98 V
let itail_rout_pct = 100*abs(ith - itl)/ith*0.4/abs(vth - vtl)
let iinj_rout_pct = 100*abs(ijh - ijl)/ijh*0.4/abs(vth - vtl)
let itail_vdd_pct = 100*abs(ihi - ilo)/it[16]
let iinj_vdd_pct = 100*abs(jhi - jlo)/ij[16]
print itail_rout_pct iinj_rout_pct itail_vdd_pct iinj_vdd_pct
.endc
.end
