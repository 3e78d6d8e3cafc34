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
* W 40 um: 0.25 mA each at the crossing, moderate inversion for a sharp
* commutation at the hot corners
xm1 out_p lg_p d_p pw_p sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 out_n lg_p d_n pw_p sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* switches of lo_n, well pw_n
xm3 out_n lg_n d_p pw_n sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xm4 out_p lg_n d_n pw_n sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* LO coupling, 2.1 pF a side, top plate first, bottom plate on the pin
* 34 kohm to vlob: 75 ns at tt, under 0.4 dB of loss at the 10 MHz self-test LO
xclp lg_p lo_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcln lg_n lo_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrlp vlob lg_p vss sky130_fd_pr__res_high_po w=0.35 l=30
xrln vlob lg_n vss sky130_fd_pr__res_high_po w=0.35 l=30

.ends quad
