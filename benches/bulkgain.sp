* bulkgain: gain step of the bulk drive at 400 mVpp LO
* ---------------------------------------------------------------------------
* bulkgain.sp    Gain with bulk drive on and disabled, 400 mVpp LO
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* conditions
.param lo_vpp=0.4

.control
set bulk_list = ( 1 0 )
.endc
.include zero_if.sp
.control
let gain_on_db = gain_db_on
let gain_off_db = gain_db_off
let delta_db = gain_on_db - gain_off_db
let well_phase_abs_deg = abs(well_phase_err_deg)
print gain_on_db gain_off_db delta_db well_phase_err_deg well_phase_abs_deg well_swing_mv well_drift_on_mv well_drift_off_mv
.endc
.end
