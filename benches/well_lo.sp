* well_lo: well, LO pin and switch gate over a few LO periods
* ---------------------------------------------------------------------------
* well_lo.sp    Well and switch-gate waveforms at 400 mVpp LO
* ---------------------------------------------------------------------------
* Bulk drive on, no RF. The window of five LO periods starts after the
* wells have settled, as in the gain benches. plot_well.py draws the table.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* conditions
.param lo_vpp=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* switch gate from the core's own instance name, which the sign-off renames
* with the core's other nets when the core is extracted
set lg_p = xcore.xquad.lg_p
save v(lo_p) v(xdut.pw_p) v(xdut.{$lg_p}) v(xdut.xcore.d_p)

let t_from = 40e-9
let t_to = t_from + 5/2.44e9
tran 1p $&t_to $&t_from 1p
let lo_pin = v(lo_p)
let well = v(xdut.pw_p)
let gate = v(xdut.{$lg_p})
let source = v(xdut.xcore.d_p)
wrdata well_lo.dat lo_pin well gate source

meas tran well_pp pp well from=$&t_from to=$&t_to
meas tran gate_pp pp gate from=$&t_from to=$&t_to
meas tran well_mean avg well from=$&t_from to=$&t_to
meas tran gate_mean avg gate from=$&t_from to=$&t_to
let well_pp_mv = 1e3*well_pp
let gate_pp_mv = 1e3*gate_pp
let well_mean_mv = 1e3*well_mean
let gate_mean_mv = 1e3*gate_mean
print well_pp_mv gate_pp_mv well_mean_mv gate_mean_mv
.endc
.end
