* ---------------------------------------------------------------------------
* envdet.sp    Full-wave envelope detector with replica threshold
* ---------------------------------------------------------------------------
* The IF is AC-coupled and re-biased at vbd near 0.72 vdd, because nfet
* followers on the 0.55 V IF level would leave their sinks no headroom.
* ith flows through rth from the ith pin to vbd, so the replica gates sit
* ith*rth above the signal gates. rth is res_high_po of the IF load width,
* so its corner tracks the conversion gain. The replica runs at 1.25 times
* the signal pair's resting density, so its offset falls with temperature
* as the conversion gain does; the IF filter is kept flat at 1 MHz so that
* its RC corner does not move the detector's gain.
*
* While det_en is low the detector is held: the coupling nodes are tied to
* vbd and the first pole and averaging filter resistors are bypassed, so
* every node reaches its resting level within 1 us of a supply ramp. The
* bias stays on while held, and a release only opens the switches.

.subckt envdet if_p if_n ith det_p det_n vbn det_en vdd vss

* ---------------------------------------------------------------------------
* IF low-pass, first pole
* ---------------------------------------------------------------------------
* 10 kohm into the coupling caps' bottom plates, near 19 MHz
* No cap across: at 1.16 pF it added 0.2 to 0.3 dB of loss at 1 MHz, most
* at high RC.
xr1p if_p f1p vss sky130_fd_pr__res_high_po w=2 l=60.27
xr1n if_n f1n vss sky130_fd_pr__res_high_po w=2 l=60.27

* ---------------------------------------------------------------------------
* AC coupling and re-bias
* ---------------------------------------------------------------------------
* 8.2 pF into 400 kohm: high-pass corner near 50 kHz
xcacp1 gp f1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacp2 gp f1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacp3 gp f1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacp4 gp f1p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacn1 gn f1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacn2 gn f1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacn3 gn f1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcacn4 gn f1n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrbp gp vbd vss sky130_fd_pr__res_high_po w=0.5 l=597.39
xrbn gn vbd vss sky130_fd_pr__res_high_po w=0.5 l=597.39

* ---------------------------------------------------------------------------
* IF low-pass, second and third poles
* ---------------------------------------------------------------------------
* 30 kohm sections with 0.2 pF across. At 60 kohm the poles lost 1.1 dB at
* 1 MHz at tt and 0.7 to 1.8 dB over the RC corners, which the threshold
* cannot follow; now 0.1 to 0.5 dB, and 10 to 15 dB at 11 MHz (envdet block
* bench, against 300 kHz).
xr2p gp f2p vss sky130_fd_pr__res_high_po w=1 l=91.6
xr2n gn f2n vss sky130_fd_pr__res_high_po w=1 l=91.6
xc2a f2p f2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2b f2n f2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr3p f2p f3p vss sky130_fd_pr__res_high_po w=1 l=91.6
xr3n f2n f3n vss sky130_fd_pr__res_high_po w=1 l=91.6
xc3a f3p f3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3b f3n f3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---------------------------------------------------------------------------
* Detector bias and threshold
* ---------------------------------------------------------------------------
* divider 6.7k over 16.7k: vbd = 0.72 vdd, 77 uA at 1.8 V
* Held, its 4.8 kohm charges both coupling caps while the IF settles and
* sets most of the start-up time; at 14.3 kohm that took 1.5 us at tt. No
* filter cap on vbd, as it would only add to that charge.
xrtop vdd vbd vss sky130_fd_pr__res_high_po w=3 l=60.31
xrbot vbd vss vss sky130_fd_pr__res_high_po w=3 l=152.52

* threshold resistor, 16.5 kohm at the load width; the replica gates are the ith pin
* With the bench's 1.5 uA it lifts the replica gates 25 mV at tt, and sref
* 21 mV after the follower's body effect.
xrth ith vbd vss sky130_fd_pr__res_high_po w=2 l=100.25
xcref ith vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* Rectifier and replica
* ---------------------------------------------------------------------------
* followers W 20 L 1 at 18 uA per pair
xmsa vdd f3p srect vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xmsb vdd f3n srect vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* replica, the same devices at 1.25 times the current
* A denser replica sits lower by an offset that grows with temperature:
* 8 mV at -40 C, 10 mV at 27 C, 12 mV at 105 C (DC, the four corners).
* A denser one needs more ith to match, and ith*rth then splits the hot
* corners by their resistor corner.
xmra vdd ith sref vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xmrb vdd ith sref vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* sinks, 18 uA for the rectifier, 23 uA for the replica at tt
* L 4 for matching: at 4/1 and 5/1 the two sinks set most of the
* detector's offset, sigma 1.4 mV against 0.9 mV now (20-sample DC run, tt).
xmks srect vbn vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=4 nf=1
+ ad=3.016 as=3.016 pd=21.38 ps=21.38
xmkr sref vbn vss vss sky130_fd_pr__nfet_01v8 w=13 l=4 nf=1
+ ad=3.77 as=3.77 pd=26.58 ps=26.58

* ---------------------------------------------------------------------------
* Averaging filter, two poles of 0.4 us
* ---------------------------------------------------------------------------
xrqp1 srect mp vss sky130_fd_pr__res_high_po w=0.5 l=298.17
xcqp1 mp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrqp2 mp det_p vss sky130_fd_pr__res_high_po w=0.5 l=148.56
xcqp2 det_p vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcqp3 det_p vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

xrqn1 sref mn vss sky130_fd_pr__res_high_po w=0.5 l=298.17
xcqn1 mn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrqn2 mn det_n vss sky130_fd_pr__res_high_po w=0.5 l=148.56
xcqn2 det_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcqn3 det_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---------------------------------------------------------------------------
* Hold while det_en is low
* ---------------------------------------------------------------------------
* hold = not det_en
xmhn hold det_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp hold det_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling nodes to vbd, pfet only
* An nfet is off at 0.72 vdd. The n-well is tied to vbd because with it at
* vdd the pfet is all but off from 0.8 to 1.05 V at ss_cold, where gp
* passes while the IF settles. W 32 adds about 85 ns to the divider's own
* settling at ss_cold; a wider switch needs a wider dummy, which loads gp.
xmgp gp det_en vbd vbd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
xmgn gn det_en vbd vbd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74

* dummies on the coupling nodes, on while released
* They take back the switch's channel and overlap charge at the release,
* which would leave a 2.5 to 4.5 mV common-mode step on gp and gn, decaying
* with the 3.3 us coupling time constant to 0.6 to 0.8 mV at the first
* strobe. W 24, not the half-size dummy of hand analysis, cancels it in the
* kit's models. Their gate load costs about 0.5 mV of det_p - det_n at tt.
xmgpd gp hold gp vbd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74
xmgnd gn hold gn vbd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74

* first pole bypass, nfet only at the IF level of 0.23 to 0.87 V
xmfp if_p hold f1p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfn if_n hold f1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* averaging filter bypass, nfet only at 0.4 to 0.9 V
xmqp1 srect hold mp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp2 mp hold det_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn1 sref hold mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn2 mn hold det_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Estimated wire loads, MIM bottom plates included
* ---------------------------------------------------------------------------
cw_f1p  f1p   vss 820f
cw_f1n  f1n   vss 820f
cw_f2p  f2p   vss 15f
cw_f2n  f2n   vss 15f
cw_f3p  f3p   vss 25f
cw_f3n  f3n   vss 25f
cw_gp   gp    vss 10f
cw_gn   gn    vss 10f
cw_sr   srect vss 10f
cw_sf   sref  vss 10f
cw_ith  ith   vss 85f
cw_hold hold  vss 10f
cw_vbd  vbd   vss 80f
cw_mp   mp    vss 210f
cw_mn   mn    vss 210f
cw_dp   det_p vss 415f
cw_dn   det_n vss 415f

.ends envdet
