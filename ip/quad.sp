* ---------------------------------------------------------------------------
* quad.sp    Switching quad in two deep n-wells
* ---------------------------------------------------------------------------
* Each LO phase owns one isolated p-well (pw_p, pw_n) inside its own deep
* n-well, which is tied to vdd. The wells are driven by bulkdrv. The LO is
* AC-coupled to the switch gates, which rest at vlob from gm.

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

* LO coupling, 2.1 pF a side, bottom plate on the pin
* 34 kohm to vlob: 75 ns at tt, under 0.4 dB of loss at the 10 MHz self-test LO
xclp lo_p lg_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcln lo_n lg_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrlp vlob lg_p vss sky130_fd_pr__res_high_po w=0.35 l=30
xrln vlob lg_n vss sky130_fd_pr__res_high_po w=0.35 l=30

* well junctions, drawn p-well 14 x 16 um, deep n-well 20 x 22 um
* p-well junctions from the kit's model less its rs, ip/models/junctions.spice
xdpw_p pw_p dnw_p pw2dn_jn area=224 perim=60
xdpw_n pw_n dnw_n pw2dn_jn area=224 perim=60
xddn_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=440 perim=84
xddn_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=440 perim=84

* deep n-well taps to vdd, estimated 50 ohm each
* The kit's ps2dn model scales its series resistance down with area, to
* picoohms here. Tied straight across the ideal supply it stalls every
* transient that starts at rest, so each deep n-well ties through its tap.
rdnw_p dnw_p vdd 50
rdnw_n dnw_n vdd 50

* estimated wire loads
cw_dp  d_p   vss 12f
cw_dn  d_n   vss 12f
cw_op  out_p vss 15f
cw_on  out_n vss 15f
cw_lp  lo_p  vss 210f
cw_ln  lo_n  vss 210f
cw_gp  lg_p  vss 20f
cw_gn  lg_n  vss 20f
cw_wp  pw_p  vss 5f
cw_wn  pw_n  vss 5f

.ends quad
