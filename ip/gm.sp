* ---------------------------------------------------------------------------
* gm.sp    Differential transconductor with mirrored tail
* ---------------------------------------------------------------------------
* One replica stack sets both the pair's gate bias vg and the switch-gate
* bias vlob, so the tail, the pair and the switches keep their saturation
* margins together as the corner moves the thresholds.

.subckt gm rf_p rf_n d_p d_n g_p g_n tail vg iref vlob vdd vss

* reference, 100 uA from the bench
* W 20 L 1: saturated from 0.15 V, long for the mirror ratio
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror gate decoupling, 0.8 pF
* Drain and gate are one net: a resistor between them made a second pole
* in the diode loop with the bench's current source, 3 degrees of margin.
xcvbn iref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail, ten reference units for 1.0 mA
xmt1  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt2  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt3  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt4  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt5  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt6  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt7  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt8  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt9  tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt10 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* input pair
* W 40 L 0.25: gm/ID near 9 at 105 C; L 0.25 halves gds, which at L 0.15
* took a tenth of the signal current from the switches at the hot corners
xm1 d_p g_p tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 d_n g_n tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* input coupling, 3.2 pF per side
xcin_p rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin_n rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* gate bias, about 25 kohm each
xrg_p vg g_p vss sky130_fd_pr__res_high_po w=0.35 l=28
xrg_n vg g_n vss sky130_fd_pr__res_high_po w=0.35 l=28

* ---------------------------------------------------------------------------
* Replica bias
* ---------------------------------------------------------------------------
* pmos mirror of iref, 100 uA a branch
* W 160 L 1: VDSAT near 0.12 V, so the vlob branch keeps its current with
* 0.2 V across it at 1.62 V
xmpm vbp iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16
+ ad=23.2 as=26.1 pd=164.6 ps=185.2
xmps vg  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16
+ ad=23.2 as=26.1 pd=164.6 ps=185.2
xmpl vlob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16
+ ad=23.2 as=26.1 pd=164.6 ps=185.2

* pair replica, one fifth of a pair device, gives vg
xmrg vg vg xrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch replica, gives vlob
* Two thirds of the switches' crossing density: its lower VGS offsets most
* of its own body effect, since its body is at vss and theirs is not.
xmrs vlob vlob arep vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* pair headroom, about 2.4 kohm at 100 uA
xrh  arep xrep vss sky130_fd_pr__res_high_po w=0.35 l=1.5

* common bottom, both branches
* In triode with its gate on vg, so its 200 uA drop rises with temperature
* as the tail's VDSAT does; xrep is where the tail node sits.
xmrb xrep vg vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 nf=1
+ ad=1.856 as=1.856 pd=13.38 ps=13.38

* decoupling, 0.8 pF each
xcvg vg   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvl vlob vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends gm
