* ---------------------------------------------------------------------------
* quad.sp    Switching quad in two deep n-wells
* ---------------------------------------------------------------------------
* Each LO phase owns one isolated p-well (pw_p, pw_n) inside its own deep
* n-well, which is tied to vdd. The wells are driven by bulkdrv.

.subckt quad d_p d_n lo_p lo_n out_p out_n pw_p pw_n vdd vss

* switches of lo_p, well pw_p
* W 20 um: 0.25 mA each at the crossing, gm/ID near 15 for a sharp commutation
xm1 out_p lo_p d_p pw_p sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 out_n lo_p d_n pw_p sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* switches of lo_n, well pw_n
xm3 out_n lo_n d_p pw_n sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 out_p lo_n d_n pw_n sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* well junctions, drawn p-well 14 x 10 um, deep n-well 20 x 16 um
* p-well junctions from the kit's model less its rs, ip/models/junctions.spice
xdpw_p pw_p dnw_p pw2dn_jn area=140 perim=48
xdpw_n pw_n dnw_n pw2dn_jn area=140 perim=48
xddn_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72
xddn_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72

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
cw_lp  lo_p  vss 20f
cw_ln  lo_n  vss 20f
cw_wp  pw_p  vss 5f
cw_wn  pw_n  vss 5f

.ends quad
