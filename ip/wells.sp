* ---------------------------------------------------------------------------
* wells.sp    Deep n-well junctions of the drawn core
* ---------------------------------------------------------------------------
* Generated from the drawn wells by build/venv/bin/python layout/core.py;
* do not edit by hand. make layout writes the copy that the sign-off
* compares with this one. Magic extracts neither junction, so they stand
* here, beside the core, at the drawn areas, for each LO phase: p-well
* 15.57 x 9.78 um (the hole of the n-well ring), deep n-well 17.77 x 11.98 um.
* The deep n-well ties to vdd through 79 ohm: its 2200 ohm/sq sheet
* (the kit's Magic technology, typical) spread from under the p-well to the
* ring, 70 ohm, and the ring's 9 ohm across to the n-tap. Without
* it the kit's ps2dn diode, whose own series resistance scales to
* picoohms, stalls every transient that starts at rest.

.subckt wells pw_p pw_n vdd vss

* p-well to deep n-well, the kit's model less its series resistance
xdpw_p pw_p dnw_p pw2dn_jn area=152.275 perim=50.700
xdpw_n pw_n dnw_n pw2dn_jn area=152.275 perim=50.700

* deep n-well to substrate, the kit's diode
xddn_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=212.885 perim=59.500
xddn_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=212.885 perim=59.500

* deep n-well through its ring to vdd
rdnw_p dnw_p vdd 79.4
rdnw_n dnw_n vdd 79.4

.ends wells
