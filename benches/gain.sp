* gain: conversion gain at 600 mVpp LO, bulk drive on
* ---------------------------------------------------------------------------
* gain.sp    Zero-IF conversion gain, gates to buffered IF
* ---------------------------------------------------------------------------
* RF at the LO frequency, once at phase 0, once at 90 degrees and once off.
* The DC shift of if_p - if_n in each window, less the RF-off offset, gives
* the two quadrature parts of the IF. Windows start after the wells and the
* IF filter have settled.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
set bulk_list = ( 1 )
.endc
.include zero_if.sp
.control
let gain_db = gain_db_on
print gain_db gate_amp_on_mv offset_on_mv well_drift_on_mv
.endc
.end
