* ---------------------------------------------------------------------------
* drvbias.sp    Bulk driver bias, a Widlar mirror of iref
* ---------------------------------------------------------------------------
* xmw mirrors the iref diode through xrw, so its current is the difference
* of the two gate voltages across xrw. No loop closes: the current follows
* iref, rises with temperature as xmw sits in weak inversion, and rises at
* low passives as 1/R, where the drivers' resistor-set lead costs gain.
* nb is the gate of a replica of the drivers' nfets; each stage nfet takes
* it through its own gate resistor and carries a set multiple of it.

.subckt drvbias iref nb vdd vss

* ---------------------------------------------------------------------------
* Widlar cell
* ---------------------------------------------------------------------------
* two iref units in width at about a tenth of the current: 12 uA at tt,
* 10 to 12 uA from ss_cold to ss_hot
xmw pb iref sw vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* about 12.9 kohm, sized at ss_hot for 70 uA into nb at the former 1 to 6
xrw sw vss vss sky130_fd_pr__res_high_po w=0.35 l=12

* ---------------------------------------------------------------------------
* Turnaround into the replica
* ---------------------------------------------------------------------------
* pfet mirror, 1 to 7, L 1 um against the supply's pull on its output
* Wide, so xmw keeps 0.3 V of drain room at ss_cold, where the diode takes
* 1.17 V of VSG.
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
* 1 to 7, up from 1 to 6 for the gm that the drawn driver nets need
xpm nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=1 nf=56
+ ad=40.6 as=42.05 pd=296.24 ps=306.82

* replica of one stage nfet finger, 82 uA at tt
xmr nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* 0.46 pF, holds nb against the four gate resistors
* The two drivers' gate currents are antiphase and mostly cancel here.
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends drvbias
