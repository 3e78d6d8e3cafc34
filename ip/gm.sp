* ---------------------------------------------------------------------------
* gm.sp    Differential transconductor with mirrored tail
* ---------------------------------------------------------------------------
* The pair's gate bias comes from a replica stack fed by a copy of iref, so
* the pair's sources, and with them the tail's drain, sit near the replica's
* bottom node whatever the corner.

.subckt gm rf_p rf_n d_p d_n iref vbn vdd vss

* reference, 100 uA from the bench
* W 20 L 1: saturated from 0.15 V, long for the mirror ratio
xmref iref vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* diode tie, estimated 1 ohm of strap, and decoupling, 0.8 pF
* No resistor between drain and gate: with the bench's current source it
* made a second pole in the diode loop and left about 3 degrees of margin.
rw_tie iref vbn 1
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail, ten reference units for 1.0 mA
xmt1  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt2  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt3  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt4  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt5  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt6  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt7  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt8  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt9  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmt10 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* input pair
* W 20 L 0.15: gm/ID about 10 at 0.5 mA, 27 C
xm1 d_p g_p tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 d_n g_n tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* input coupling, 3.2 pF per side
xcin_p rf_p g_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin_n rf_n g_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* gate bias, about 25 kohm each
xrg_p vg g_p vss sky130_fd_pr__res_high_po w=0.35 l=28
xrg_n vg g_n vss sky130_fd_pr__res_high_po w=0.35 l=28

* replica current, pmos mirror of iref
* pmos W 40 L 1: 100 uA at 0.2 V overdrive
xmpm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=42.32 ps=63.48
xmps vg  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=42.32 ps=63.48

* replica stack, one fifth of a pair device on a self-biased bottom
* The bottom device has its gate on vg, so the stack takes any current
* without fighting the pmos source, and its drain sets the pair's sources.
xmrg vg vg xrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb xrep vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
cw_rp  rf_p vss 320f
cw_rn  rf_n vss 320f
cw_gp  g_p  vss 10f
cw_gn  g_n  vss 10f
cw_dp  d_p  vss 15f
cw_dn  d_n  vss 15f
cw_tl  tail vss 20f
cw_vbn vbn  vss 40f
cw_vg  vg   vss 40f

.ends gm
