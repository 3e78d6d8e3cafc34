* ---------------------------------------------------------------------------
* ifbuf.sp    Mixer loads, IF filter and source-follower buffer
* ---------------------------------------------------------------------------

.subckt ifbuf out_p out_n if_p if_n vbn vdd vss

* loads
* 0.6 kohm at tt, 0.48 V drop at the switches' 0.8 mA; 2.85 um body for
* matching and low 1/f
xrl_p vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=4.65
xrl_n vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=4.65

* IF filter, differential pole 42 MHz at tt, 30 MHz at ss_hot
* The differential MIM is split in two with opposite plates so that each load
* node carries one bottom plate.
xcd_a out_p out_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd_b out_n out_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* ground MIMs keep the common-mode 4.88 GHz off the followers
xcg_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcg_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* source followers, each in its own deep n-well
* W 240 um at 0.13 to 0.2 mA, gm/ID 22 at tt and 26 at ss_cold: 0.09 V
* less VGS at ss_cold than 80 um at 0.3 mA, for sink room. Fingers of
* 10 um, as 5 um fingers add about 20 mV of VGS.
xmf_p vdd out_p if_p if_p sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24
+ ad=34.8 as=37.7 pd=246.96 ps=267.54
xmf_n vdd out_n if_n if_n sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24
+ ad=34.8 as=37.7 pd=246.96 ps=267.54

* follower well junctions, drawn p-well 18 x 15 um, deep n-well 24 x 21 um
* p-well junctions from the kit's model less its rs, ip/models/junctions.spice
xdpw_p if_p dnw_p pw2dn_jn area=270 perim=66
xdpw_n if_n dnw_n pw2dn_jn area=270 perim=66
xddn_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=504 perim=90
xddn_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=504 perim=90

* deep n-well taps to vdd, estimated 50 ohm each
* The kit's ps2dn model scales its series resistance down with area, to
* picoohms here. Tied straight across the ideal supply it stalls every
* transient that starts at rest, so each deep n-well ties through its tap.
rdnw_p dnw_p vdd 50
rdnw_n dnw_n vdd 50

* follower sinks
* Copies of the 20/1 reference, 100 uA each; the 10 kohm IF load takes
* another 30 to 100 uA over the corners. A mirror of vbn has the
* reference's VDSAT whatever its size: 0.14 V at ss_cold, 0.22 at ss_hot.
xms_p if_p vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xms_n if_n vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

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
