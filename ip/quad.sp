* ---------------------------------------------------------------------------
* quad.sp    Switching quad in two deep n-wells
* ---------------------------------------------------------------------------
* Each LO phase owns one isolated p-well (pw_p, pw_n) inside its own deep
* n-well, whose n-tap ring is tied to vdd. The wells are driven by bulkdrv.
* The LO is AC-coupled to the switch gates, which rest at vlob from gm.
* The well junctions are not extracted devices; ip/wells.sp holds them at
* the drawn areas, beside the core.

.subckt quad d_p d_n lo_p lo_n out_p out_n pw_p pw_n vlob vdd vss

* switches of lo_p, well pw_p
* W 64 um: 0.4 mA each at the crossing, 6.25 uA/um, moderate inversion for
* a sharp commutation at the hot corners. Twice the width bought 0.9 dB of
* noise figure at ss_hot, but took 3 dB of IIP3 at the cold corners and
* three times the wells' capacitance from the drivers.
xm1 out_p lg_p d_p pw_p sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
xm2 out_n lg_p d_n pw_p sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9

* switches of lo_n, well pw_n
xm3 out_n lg_n d_p pw_n sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
xm4 out_p lg_n d_n pw_n sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9

* LO coupling, 3.3 pF a side, top plate first, bottom plate on the pin
* It keeps the switches' gates from dividing the LO. 34 kohm to vlob:
* 110 ns at tt, under 0.1 dB of loss at the 10 MHz self-test LO.
xclp lg_p lo_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcln lg_n lo_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrlp vlob lg_p vss sky130_fd_pr__res_high_po w=0.35 l=30
xrln vlob lg_n vss sky130_fd_pr__res_high_po w=0.35 l=30

.ends quad
