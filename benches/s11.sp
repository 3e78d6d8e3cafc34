* s11: input return loss of the RF port, 1.5 to 3.5 GHz
* ---------------------------------------------------------------------------
* s11.sp    RF port return loss from a small-signal sweep
* ---------------------------------------------------------------------------
* The port is the fixture's rf_p_r and rf_n_r, where the two 25 ohm halves
* meet the L-section. A unit AC current between them is the Norton twin of
* a 50 V differential EMF behind the port's own 50 ohm, so
* S11 = 2 Vd/50 V - 1 against 50 ohm differential, and the mixer's own
* impedance is 1/(1/Vd - 1/50). The operating point holds the LO static at
* its common mode, so all four switches sit half on; the bulk drive is on.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* port probe
iport rf_n_r rf_p_r dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p_r) v(rf_n_r)

* 10 MHz steps, with 2.44 GHz on the grid
ac lin 201 1.5e9 3.5e9
let vd = v(rf_p_r) - v(rf_n_r)
let s11 = vd/25 - 1
let s11_mag_db = db(s11)
let zin = 1/(1/vd - 1/50)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata s11.dat s11_mag_db zin_re zin_im

meas ac s11_db find s11_mag_db at=2.44e9
meas ac z_re_ohm find zin_re at=2.44e9
meas ac z_im_ohm find zin_im at=2.44e9
meas ac s11_best_db min s11_mag_db
print s11_db z_re_ohm z_im_ohm s11_best_db
.endc
.end
