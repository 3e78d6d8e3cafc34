* ---------------------------------------------------------------------------
* gm.sp    Differential transconductor with mirrored tail
* ---------------------------------------------------------------------------
* One replica stack sets both the pair's gate bias vg and the switch-gate
* bias vlob, so the tail, the pair and the switches keep their saturation
* margins together as the corner moves the thresholds. Half of each side's
* current is bled from vdd into d_p and d_n, so the switches carry 0.8 of
* the pair's 1.6 mA a side and their flicker at the IF falls with it.

.subckt gm rf_p rf_n d_p d_n g_p g_n s_p s_n tail vg iref vlob vdd vss

* reference, 100 uA from the bench
* W 20 L 1: saturated from 0.15 V, long for the mirror ratio
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror gate decoupling, 0.8 pF
* Drain and gate are one net: a resistor between them made a second pole
* in the diode loop with the bench's current source, 3 degrees of margin.
xcvbn iref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail, 32 reference units for 3.2 mA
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
xmt11 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt12 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt13 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt14 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt15 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt16 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt17 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt18 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt19 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt20 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt21 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt22 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt23 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt24 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt25 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt26 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt27 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt28 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt29 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt30 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt31 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt32 tail iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* input pair
* W 80 L 0.25 at 20 uA/um; L 0.25 halves gds, which at L 0.15 took a tenth
* of the signal current from the switches at the hot corners
xm1 d_p g_p s_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xm2 d_n g_n s_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* degeneration, 34 ohm a side, three heads in parallel; L 0.51, since
* Magic's poly.1a reads a 0.5 um body as 0.34 um between its heads
* gm R near 0.6 flattens gm from -40 to 105 C to 1.23 from 1.39, so the
* cold corners keep their RF current under the switches' 0.8 mA.
xrd_p1 s_p tail vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrd_p2 s_p tail vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrd_p3 s_p tail vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrd_n1 s_n tail vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrd_n2 s_n tail vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrd_n3 s_n tail vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* bleeders, 0.8 mA a side, eight times the bleed diode
* L 0.5 at gm/ID near 4: their channel noise is a fifth of the pair's.
xmb_p d_p vbl vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74
xmb_n d_n vbl vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4
+ ad=9.28 as=13.92 pd=65.16 ps=97.74

* bleed bias, a 100 uA copy of iref into the bleed diode
* xmbm's gate is held at vss until the pair's gates conduct, then follows
* iref through 56 kohm and 0.8 pF. Bleed with the pair off lifts d_p and
* d_n toward vdd, and the wells lag their fall when the pair turns on.
xmbm vbl vbm vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xrbm iref vbm vss sky130_fd_pr__res_high_po w=0.35 l=56
xcbm vbm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bleed enable
* bz is pulled up by a quarter copy of the pmos mirror and down by the
* pair's gates through xmbsp and xmbsn; while it is high, xmbc holds vbm.
* The pull-up comes from vbp, whose mirror conducts at a lower supply than
* the bleed diode, and is sized so that bz rises before any bleed in a
* 600 ns supply ramp at ss_cold.
xmbi bz vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmbsp bz g_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbsn bz g_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbc vbm bz vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* bleed diode and its decoupling
xmbd vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvbl vbl vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input coupling, 3.2 pF per side, top plate on the gate
* The bottom plate's 25 fF to the substrate sits on the driven RF pin,
* where the L-section takes it up; on the gate it cost 0.06 dB of step-up.
xcin_p g_p rf_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin_n g_n rf_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40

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

* pair replica, a sixteenth of a pair device, gives vg
xmrg vg vg srep vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica degeneration, 16 times a side's, 54 mV at 100 uA
xrdr srep xrep vss sky130_fd_pr__res_high_po w=1.41 l=1.13

* switch replica, gives vlob
* Two thirds of the switches' crossing density: its lower VGS offsets most
* of its own body effect, since its body is at vss and theirs is not.
xmrs vlob vlob arep vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4
+ ad=5.22 as=7.83 pd=37.16 ps=55.74

* pair headroom and degeneration drop, about 2.6 kohm at 100 uA
xrh  arep xrep vss sky130_fd_pr__res_high_po w=0.35 l=1.64

* common bottom, both branches
* In triode with its gate on vg, so its 200 uA drop rises with temperature
* as the tail's VDSAT does; xrep is where the tail node sits. Narrower
* than the pair's drop alone would need, as vg carries the degeneration.
xmrb xrep vg vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 nf=1
+ ad=1.537 as=1.537 pd=11.18 ps=11.18

* decoupling, 0.8 pF each
xcvg vg   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvl vlob vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends gm
