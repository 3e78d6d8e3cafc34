* ---------------------------------------------------------------------------
* strongarm.sp    Clocked StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------
* The input pair is pfet because the detector outputs sit near 0.3 to 0.8 V.
* The latch therefore resets low while clk is low, and its tail is off, so an
* idle comparator draws leakage only. q is high when det_p > det_n at the
* rising edge of clk.

.subckt strongarm det_p det_n clk q vdd vss

* clock inverter
xmci_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmci_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch
* W 16 um: evaluation done within 20 ns at ss_cold
xmt tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* input pair
* W 80 L 1: sigma(dVt) near 0.6 mV for the pair
xm1 xa det_p tail vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xm2 xb det_n tail vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* cross-coupled pair, pfet side
* L 1 in the latch because its mismatch, not the input pair's, set the
* offset at L 0.15 (sigma 1.9 mV in a 10-sample tt_mm run)
xm3 outa outb xa vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xm4 outb outa xb vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* cross-coupled pair, nfet side
xm5 outa outb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 outb outa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches
xmr1 outa clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 outb clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 xa clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 xb clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, two NOR gates
* q = nor(outa, qb)
xmq_na q outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq_pa qm outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq_pb q qb qm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* qb = nor(outb, q)
xmqb_na qb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmqb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmqb_pa qbm outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqb_pb qb q qbm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_clkb clkb vss 4f
cw_tail tail vss 6f
cw_xa   xa   vss 4f
cw_xb   xb   vss 4f
cw_oa   outa vss 3f
cw_ob   outb vss 3f
cw_q    q    vss 5f
cw_qb   qb   vss 3f

.ends strongarm
