* ---------------------------------------------------------------------------
* bulkdrv.sp    AC-coupled inverter bulk driver for one p-well
* ---------------------------------------------------------------------------
* Each coupling cap against its stage's Miller-divided feedback resistor
* gives a high-pass corner near 1.5 GHz, whose lead at 2.44 GHz cancels most
* of the inverter lag. The stability bench breaks each loop at the inverter
* end of its feedback resistor in a copy of the netlist.

.subckt bulkdrv lo pw s_a s_b en vdd vss

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------
* Kept small, 30 fF against about 15 fF of gate: the division costs gain
* but sets the lead.
xcin  lo g1 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* about 145 uA at the trip point, gm/ID near 16
xmn1  o1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1  o1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* 8 kohm, gm Rf near 14
xrf1  o1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=7.3

* ---------------------------------------------------------------------------
* Stage 2, parked high while en is low
* ---------------------------------------------------------------------------
xcc   o1 g2 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* about 200 uA at the trip point, drives 45 fF of well coupling
* One finger on purpose: nfet w=6 with nf=3 (tt) or nf=2 (ff, 105 C) lands
* in a bin whose u0 goes negative and aborts the run.
xmn2  o2 g2 n2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1
+ ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp2  o2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16

* enable foot, twice the stage nfet
xmne  n2 en vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4
+ ad=2.03 as=3.045 pd=15.16 ps=22.74

* park pull-up, on while en is low
xmpk  o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 kohm, lower than stage 1 for a higher corner
xrf2  o2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=3.29

* ---------------------------------------------------------------------------
* Well coupling
* ---------------------------------------------------------------------------
* 60 fF into 20 fF of pad plus about 90 fF of well and switch junctions
xcout o2 pw sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xcpad vss pw sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

* well DC at the source common mode, 24 kohm each, tau about 2 ns
xrwa  pw s_a vss sky130_fd_pr__res_high_po w=0.35 l=23.35
xrwb  pw s_b vss sky130_fd_pr__res_high_po w=0.35 l=23.35

.ends bulkdrv
