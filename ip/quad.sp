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
* W 96 um: 0.4 mA each at the crossing, 4.2 uA/um, moderate inversion for
* a sharp commutation. Against 64 um it cuts the flicker at ss_hot by 0.5 dB
* of noise figure and eases the switches' triode edge there; 128 um took
* 3 dB of IIP3 at the cold corners and three times the wells' capacitance.
xm1 out_p lg_p d_p pw_p sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06
xm2 out_n lg_p d_n pw_p sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06

* switches of lo_n, well pw_n
xm3 out_n lg_n d_p pw_n sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06
xm4 out_p lg_n d_n pw_n sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=12
+ ad=13.92 as=16.24 pd=99.48 ps=116.06

* LO coupling, 3.9 pF a side, top plate first, bottom plate on the pin
* It keeps the switches' gates from dividing the LO. 22 kohm to vlob:
* 85 ns at tt, 0.15 dB of loss at the 10 MHz self-test LO. The gates start
* from 0 V under an LO common mode that is already on the pins, and this
* value keeps their settling inside the 1 us start-up at ss_hot.
xclp lg_p lo_p sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcln lg_n lo_n sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrlp vlob lg_p vss sky130_fd_pr__res_high_po w=0.35 l=21
xrln vlob lg_n vss sky130_fd_pr__res_high_po w=0.35 l=21

.ends quad
