* ---------------------------------------------------------------------------
* bulkdrv.sp    Split-gate inverter bulk driver for one p-well
* ---------------------------------------------------------------------------
* Each stage's nfet and pfet gates are AC-coupled from the stage input apart.
* The nfet gate rests at nb, the replica diode in drvbias, so the nfet
* carries a set multiple of the bias current at every corner instead of
* relying on two thresholds summing under the supply. The pfet gate rests at
* the stage output through a res_high_po, so the pfet sets the output a VSG
* under vdd and carries the nfet's current. That resistor closes the stage's
* only DC loop; the stability bench breaks it at its output end.
* The gate resistors are short: with the coupling caps they put each gate's
* corner between 1.2 and 2.2 GHz, whose lead cancels most of the lag of the
* capacitive loads at 2.44 GHz, and each stage rejects 10 MHz by over 40 dB.

.subckt bulkdrv lo pw s_a s_b en nb vdd vss

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------
* 0.17 pF and 34 fF
* xcn1 keeps the nfet gate's share of the stage input with the lower xrn1
* below and the drawn wiring on gn1.
xcn1  lo gn1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcp1  lo gp1 sky130_fd_pr__cap_mim_m3_1 w=3.96 l=3.96

* 0.40 kohm, nfet gate corner near 2.2 GHz
* Lowered from 1.47 kohm for lead, since the drawn driver nets lag the
* well by about 20 degrees more than the schematic.
xrn1  nb gn1 vss sky130_fd_pr__res_high_po w=1.41 l=0.51
* 2.33 kohm, pfet gate corner near 1.2 GHz
xrp1  o1 gp1 vss sky130_fd_pr__res_high_po w=0.35 l=1.37

* three replica fingers, about 0.26 mA at tt
xmn1  o1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
xmp1  o1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5
+ ad=4.35 as=4.35 pd=31.74 ps=31.74

* ---------------------------------------------------------------------------
* Stage 2, parked high while en is low
* ---------------------------------------------------------------------------
* 38 fF and 22 fF
xcn2  o1 gn2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcp2  o1 gp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* 1.47 kohm and 1.76 kohm, gate corners near 2.2 and 1.5 GHz
* xrp2 shortened from 2.06 kohm for lead, which keeps the drawn driver's
* well phase at ss_cold inside 40 degrees.
xrn2  nb gn2 vss sky130_fd_pr__res_high_po w=0.35 l=0.51
xrp2  o2 gp2 vss sky130_fd_pr__res_high_po w=0.35 l=0.8

* four replica fingers, about 0.32 mA at tt; the wide pfet lowers the
* gain at 10 MHz, where it is diode-connected through xrp2
* Fingers of 5 um and over only: nfet fingers of 2 and 3 um land in bins
* whose u0 goes negative at some corners (bulk driver bin note).
xmn2  o2 gn2 n2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp2  o2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* enable foot, under 10 mV at the stage current
xmne  n2 ens vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* park pull-up, on while en is low
xmpk  o2 ens vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable filter, 53 kohm and 0.81 pF, about 43 ns
* Parking lifts o2 by up to 1 V and the well by nearly half of that
* through xcout. With a 12 ns filter and a 160 fF xcout the lift reached
* 0.274 V of forward bias at ff, 1.98 V, -40 C with high passives; spread
* over 43 ns it stays under the well's steady peak.
xren  en ens vss sky130_fd_pr__res_high_po w=0.35 l=52.71
xcen  vss ens sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* Well coupling
* ---------------------------------------------------------------------------
* 0.36 pF into the well and switch junctions
* No pad MIM: the drawn well net carries about 43 fF to the supplies and the
* quad's nets, nearly three times the former 15 fF pad.
xcout o2 pw sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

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
