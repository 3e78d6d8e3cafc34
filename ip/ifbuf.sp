* ---------------------------------------------------------------------------
* ifbuf.sp    Mixer loads, IF filter and source-follower buffer
* ---------------------------------------------------------------------------

.subckt ifbuf out_p out_n if_p if_n vbn vdd vss

* loads
* 1.2 kohm at tt, 0.6 V drop at 0.5 mA; 2.85 um body for matching and low 1/f
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=9.3
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=9.3

* IF filter, differential pole 20 MHz at tt, 15 MHz at ss_hot
* The differential MIM is split in two with opposite plates so that each load
* node carries one bottom plate.
xcd_a out_p out_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd_b out_n out_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* ground MIMs keep the common-mode 4.88 GHz off the followers
xcg_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* source followers, each in its own deep n-well
* W 80 um at 0.3 mA, gm/ID about 17, for a low VGS and sink headroom at ss_cold
xmf_p vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
xmf_n vdd out_n if_n if_n sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* follower well junctions, drawn p-well 14 x 10 um, deep n-well 20 x 16 um
* p-well junctions from the kit's model less its rs, ip/models/junctions.spice
xdpw_p if_p dnw_p pw2dn_jn area=140 perim=48
xdpw_n if_n dnw_n pw2dn_jn area=140 perim=48
xddn_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72
xddn_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72

* deep n-well taps to vdd, estimated 50 ohm each
* The kit's ps2dn model scales its series resistance down with area, to
* picoohms here. Tied straight across the ideal supply it stalls every
* transient that starts at rest, so each deep n-well ties through its tap.
rdnw_p dnw_p vdd 50
rdnw_n dnw_n vdd 50

* follower sinks
* 250 uA each, 2.5 times the reference; the 10 kohm IF load takes the
* other 50 uA of the 0.3 mA follower current
xms_p if_p vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5
+ ad=8.7 as=8.7 pd=61.74 ps=61.74
xms_n if_n vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5
+ ad=8.7 as=8.7 pd=61.74 ps=61.74

* estimated wire loads
* MIM bottom plates, 10 % of one 1.27 pF plate on each load node
cw_bp_p out_p vss 127f
cw_bp_n out_n vss 127f
cw_op   out_p vss 30f
cw_on   out_n vss 30f
cw_ip   if_p  vss 20f
cw_in   if_n  vss 20f
cw_vbn  vbn   vss 10f

.ends ifbuf
