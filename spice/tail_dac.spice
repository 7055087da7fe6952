.subckt tail_dac VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IINJ ICMP1 ICMP2 BIAS_READY

* power-down inverter
xpdip pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps leakage low in power-down
xpdin pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel keeps leakage low in power-down

* input diode
xnin vbn pdb IBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the bias path in power-down, long channel for low leakage
xn0 y0 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos tile, 2 uA
xn0c vbn vbn y0 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide top device holds the tile drain near the output mirror drains
xnvbnpd vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clamp

* input restart charge
* A MIM capacitor charged to VDD in power-down is shared with vbn while the slew runs, so vbn starts
* close to its operating point instead of being charged by the 2 uA input alone.
xpch ch pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge in power-down
xnch ch slew vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share switch, long channel for low leakage
xch ch VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF, sized on the extracted layout between an early vbnc at ss and -40 C and a vbn landing that overshoots at ff and 85 C

* nmos mirror outputs
xnref yr vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 tiles, 14 uA into the reference diode
xnrefc vbp vbnc yr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, weak inversion for headroom under vbp
xnc1 yc1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tile, 2 uA
xnc1c ICMP1 vbnc yc1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xnc2 yc2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tile, 2 uA
xnc2c ICMP2 vbnc yc2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* nmos cascode bias
xpq vbq vbq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias diode, 1 uA
xnq yq vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
xnqc vbq vbn yq VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide cascode on vbn holds the sink drain off the supply
xpqpu vbq pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clamp
xpvbnc vbnc vbq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the bias diode, 1 uA
xnvbnc vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, sets the mirror drains 0.13 to 0.18 V above saturation
xnvbncpd vbnc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clamp

* cascode bias restart
xpqb xq xq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight copies of the bias diode
xnqb yqb vbnb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight copies of its sink
xnqbc xq vbnb yqb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight narrower copies of its cascode
xnqx xq boost vbq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins the copies during the restart
xpqbpu xq boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the copies
xpvbncb qn xq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sixteen copies of the vbnc feed
xpvbncbs xn boostb qn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch on the drain side so the copies keep their density
xnvbncb xn xn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sixteen diodes at 6 um, shorter than the main one, because full copies left the tail 3 to 4% off at bias-ready
xnvbncx xn boost vbnc VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ joins the copies during the restart
xnvbncd vbnc boostb vbnc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy cancels the switch charge
xnxnpd xn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clamp

* reference diode
xpmd nd vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2.8 m=11 mult=11 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 11 tiles of 1.27 uA, about 1.1 uA per square
xpmdc vbp vbp nd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=35 mult=35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short cascode on vbp itself: its lower threshold leaves 0.2 to 0.4 V across the tiles
xpvbppu vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clamp

* restart reference
* During the restart a scaled copy of the reference branch joins vbp through one switch, so vbp
* settles with three times the reference gm and is left untouched when the switch opens.
xnbst ybs vbnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=21 mult=21 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 21 tiles, three times the reference sink
xnbstc xp xn ybs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=21 mult=21 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode on the vbnc copy
xnvbnbx vbnb boost vbn VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ connects the restart sinks to vbn, wide enough that vbnb follows vbn within a few ns at ss and -40 C
xnvbnbd vbn boostb vbn VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ half-size dummy cancels the switch charge
xnvbnbpd vbnb boostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the restart sinks
xpbd np xp VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2.8 m=33 mult=33 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 33 tiles, three times the reference diode
xpbdc xp xp np VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=105 mult=105 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode at the same density as the reference
xpbdpu xp boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the restart diode
xnbx xp boost vbp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ joins the restart diode to vbp
xpbx xp boostb vbp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ joins the restart diode to vbp

* base leg
xpb nb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2.8 m=26 mult=26 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 26 parallel tiles of about three units each
xpbu nb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 m=2 mult=2 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ two units trim the base to 84 units
xpbc ITAIL vbp nb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=85 mult=85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, one finger per 0.4 uA

* injection base leg
xpi ni vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2.8 m=5 mult=5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ five tiles
xpiu ni vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ one unit
xpisa pis_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two slices
xpisb pis_1 vbp pis_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two slices
xpisc ni vbp pis_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two slices, a fifth of the base in all
xpic IINJ vbp ni VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=17 mult=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, one finger per 0.4 uA

* trim bit 0
xpt0 ut0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ one unit of 0.4 uA, a single 28 um2 device in the kit's 8 to 20 um length bin
xkt0 ITAIL cg0 ut0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, switched by its gate
xps0a ps0_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps0b ps0_1 vbp ps0_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps0c us0 vbp ps0_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice, three narrow devices give a fifth of a unit
xks0 IINJ cg0 us0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slice cascode
* The gate switch needs no power-down term, because vbp itself is pulled to VDD in power-down and
* holds every leg off whatever the bit.
xncg0 cg0 TRIM0 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp when the bit is set
xpcg0 cg0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the leg off

* trim bit 1
xpt1 ut1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 m=2 mult=2 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ 2 units of 0.4 uA
xkt1 ITAIL cg1 ut1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, switched by its gate
xps1a ps1_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps1b ps1_1 vbp ps1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps1c us1 vbp ps1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice, three narrow devices give a fifth of a unit
xks1 IINJ cg1 us1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slice cascode
xncg1 cg1 TRIM1 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp when the bit is set
xpcg1 cg1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the leg off

* trim bit 2
xpt2 ut2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 m=4 mult=4 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ 4 units of 0.4 uA
xkt2 ITAIL cg2 ut2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, switched by its gate
xps2a ps2_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps2b ps2_1 vbp ps2_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps2c us2 vbp ps2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice, three narrow devices give a fifth of a unit
xks2 IINJ cg2 us2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slice cascode
xncg2 cg2 TRIM2 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp when the bit is set
xpcg2 cg2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the leg off

* trim bit 3
xpt3 ut3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 m=8 mult=8 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ 8 units of 0.4 uA
xkt3 ITAIL cg3 ut3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, switched by its gate
xps3a ps3_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps3b ps3_1 vbp ps3_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps3c us3 vbp ps3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice, three narrow devices give a fifth of a unit
xks3 IINJ cg3 us3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slice cascode
xncg3 cg3 TRIM3 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp when the bit is set
xpcg3 cg3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the leg off

* trim bit 4
xpt4 ut4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=8.4 m=16 mult=16 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ 16 units of 0.4 uA
xkt4 ITAIL cg4 ut4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, switched by its gate
xps4a ps4_0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps4b ps4_1 vbp ps4_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice
xps4c us4 vbp ps4_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.2 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injection slice, three narrow devices give a fifth of a unit
xks4 IINJ cg4 us4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slice cascode
xncg4 cg4 TRIM4 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes vbp when the bit is set
xpcg4 cg4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the leg off

* slice pull-ups
* The slice output of a bit that turns off is pulled to VDD, because its drawn wiring of about
* 150 fF otherwise charges from the slices' own fifth of a unit for half a microsecond, and the
* slices' channel charge reaches vbp all that time.
xpus0 us0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while bit 0 is clear, long channel for low leakage
xpus1 us1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while bit 1 is clear, long channel for low leakage
xpus2 us2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while bit 2 is clear, long channel for low leakage
xpus3 us3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while bit 3 is clear, long channel for low leakage
xpus4 us4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while bit 4 is clear, long channel for low leakage

* restart slew
* A wide pull-down drags vbp from VDD until one replica tile carries about 80 percent of its final current.
xpdet det vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2.8 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ replica tile
xndet det vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half tile, 1 uA threshold
xndetpd det PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clamp
xpslewa slewm det VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xpslewb slew PD slewm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xnslewa slew det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnslewb slew PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnslew vbp slew VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few hundred uA, slews vbp in about 20 ns

* restart timer
* Each ramp starts from VDD and is discharged by a degenerated half tile once vbnc is up, so the
* time follows IBIAS and the MIM capacitor rather than the first excursions of vbn.
xpr1 r1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge in power-down
xc1 r1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75 $ about 28 fF, ends the restart, with about 22 fF of wiring on r1
xnr1 yt1 vbnb sd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half tile
xnr1s sd1 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode degeneration, short enough that the ramp at ss and -40 C keeps half its ff current
xnr1c r1 vbnc yt1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, holds the ramp until vbnc is up
xi1ap s1 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps leakage low in power-down
xi1an s1 r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel keeps leakage low in power-down
xnr1l r1 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch, slow enough not to kick vbnc
xpbsta bstm s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xpbstb boost PD bstm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
xnbsta boost s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xnbstb boost PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor gate
xibstp boostb boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps leakage low in power-down
xibstn boostb boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel keeps leakage low in power-down
xpr2 r2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge in power-down
xc2 r2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 41 fF, ready follows the end of the restart, with about 22 fF of wiring on r2
xnr2 yt2 vbt sd2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half tile
xnr2s sd2 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode degeneration, as the first ramp's
xnr2c r2 vbnc yt2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode
xnvbtx vbt s2b vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens before the ramp is pulled down
xnvbtd vbn BIAS_READY vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy cancels the switch charge
xnvbtpd vbt BIAS_READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the ramp tile
xi2ap s2 r2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps leakage low in power-down
xi2an s2 r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel keeps leakage low in power-down
xnr2l r2 BIAS_READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch
xi2bp s2b s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel keeps leakage low in power-down
xi2bn s2b s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long channel keeps leakage low in power-down
xi2cp BIAS_READY s2b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output driver, long channel for leakage
xi2cn BIAS_READY s2b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output driver, long channel for leakage

.ends tail_dac
