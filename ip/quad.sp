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
* W 128 um: 0.4 mA each at the crossing, 3.1 uA/um, near weak inversion for
* a sharp commutation; the large gate area cuts their flicker
xm1 out_p lg_p d_p pw_p sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
xm2 out_n lg_p d_n pw_p sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22

* switches of lo_n, well pw_n
xm3 out_n lg_n d_p pw_n sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22
xm4 out_p lg_n d_n pw_n sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16
+ ad=18.56 as=20.88 pd=132.64 ps=149.22

* LO coupling, 5.1 pF a side, top plate first, bottom plate on the pin
* It keeps the switches' 0.9 pF of gate from dividing the LO. 34 kohm to
* vlob: 170 ns at tt, under 0.1 dB of loss at the 10 MHz self-test LO.
xclp lg_p lo_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcln lg_n lo_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrlp vlob lg_p vss sky130_fd_pr__res_high_po w=0.35 l=30
xrln vlob lg_n vss sky130_fd_pr__res_high_po w=0.35 l=30

.ends quad
