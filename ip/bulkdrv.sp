* ---------------------------------------------------------------------------
* bulkdrv.sp    AC-coupled inverter bulk driver for one p-well
* ---------------------------------------------------------------------------
* Each stage's input cap against its Miller-divided feedback resistor gives
* the lead that cancels most of the inverter lag at 2.44 GHz. The stability
* bench breaks each loop at the inverter end of its feedback resistor in a
* copy of the netlist.
* The two loops are coupled through xcc: stage 1 drives the gate of stage 2,
* which stage 2's own loop holds near a virtual ground below its crossing.
* Stage 1 is therefore the stronger and faster stage, with the lower Rf.
* The inverters are low-threshold devices: with nfet_01v8 and pfet_01v8 the
* two thresholds add to 1.70 V at ss, -40 C, over the 1.62 V supply, and
* the stages idled below threshold with the drive nearly off.

.subckt bulkdrv lo pw s_a s_b en vdd vss

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------
* 90 fF, wins back the swing that the low Rf takes from g1
xcin  lo g1 sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56

* low-vt pair; the pfet at 0.35 um, its least length
xmn1  o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xmp1  o1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16

* 2.5 kohm: also loads o1, lifting its pole above the loop's crossing
xrf1  o1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=1.7

* ---------------------------------------------------------------------------
* Stage 2, parked high while en is low
* ---------------------------------------------------------------------------
xcc   o1 g2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33

* low-vt pair, drives the well
* Fingers of 5 um and over only: nfet fingers of 2 and 3 um land in bins
* whose u0 goes negative at some corners (bulk driver bin note).
xmn2  o2 g2 n2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xmp2  o2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35 nf=3
+ ad=3.287 as=3.287 pd=23.83 ps=23.83

* enable foot, twice the stage nfet
xmne  n2 ens vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* park pull-up, on while en is low
xmpk  o2 ens vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 1.9 kohm: the lead that holds the well within 45 degrees of its
* LO phase at ss_cold with the low-vt stage
xrf2  o2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=1.39

* enable filter, 50 kohm and 200 fF, about 12 ns
* Parking lifts o2 by 1 V and the well by nearly a third of that; spread
* over several well time constants, the step stays under 15 mV.
xren  en ens vss sky130_fd_pr__res_high_po w=0.35 l=52.71
xcen  vss ens sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---------------------------------------------------------------------------
* Well coupling
* ---------------------------------------------------------------------------
* 77 fF into 22 fF of pad plus about 160 fF of well and switch junctions
xcout o2 pw sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05
xcpad vss pw sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* well DC from the source common mode, 24 kohm each
xrwa  pw s_a vss sky130_fd_pr__res_high_po w=0.35 l=23.35
xrwb  pw s_b vss sky130_fd_pr__res_high_po w=0.35 l=23.35

* 240 kohm pull-down, well DC 5 % under the sources
* A large well swing pumps the well DC up through the junction; at ff,
* 1.98 V, -40 C and 600 mVpp it sat 19 mV above the lower source. The
* offset, a ratio of like resistors, costs 0.04 dB of bulk step at tt.
* Four equal segments, 257 um in all, as drawn: one straight run would
* be twice the core's height. Each segment adds a contact head.
xrpd1 pw  pd1 vss sky130_fd_pr__res_high_po w=0.35 l=64.25
xrpd2 pd1 pd2 vss sky130_fd_pr__res_high_po w=0.35 l=64.25
xrpd3 pd2 pd3 vss sky130_fd_pr__res_high_po w=0.35 l=64.25
xrpd4 pd3 vss vss sky130_fd_pr__res_high_po w=0.35 l=64.25

.ends bulkdrv
