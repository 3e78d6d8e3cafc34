* twotone: third-order intermodulation of the whole mixer, two levels
* ---------------------------------------------------------------------------
* twotone.sp    Two-tone IM3 at the IF, -30 and -24 dBm
* ---------------------------------------------------------------------------
* Two equal tones at f_lo + 3 MHz and f_lo + 4 MHz: IF tones at 3 and 4 MHz,
* IM3 at 2 and 5 MHz, all inside the 20 MHz IF pole. 3 and 4 MHz rather than
* 2 and 3 MHz, since there the lower IM3 would fall on the 1 MHz difference
* tone and the upper on the 2 MHz tone's second harmonic. Every product is a
* whole number of MHz, so a 1 us window holds whole periods of all of them
* and of the LO. One transient per level; twotone.py fits the tones.
*
* The fixture's own RF source stays at zero. Each tone is a current of
* EMF/25 ohm into the far side of the port's 25 ohm halves: the Norton twin
* of an EMF in series with the fixture's source, so the port is unchanged
* and no other bench sees the second tone.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* conditions
* tone_emf is each tone's EMF a half; available power emf^2/100 ohm
.param df1=3e6 df2=4e6 tone_dbm=-30
.param tone_emf={sqrt(0.1)*10^(tone_dbm/20)}
* settling, window of whole common periods, step
* 8 ps moves no figure of the tones or products by more than 0.08 dB
* from 4 ps (tt, both levels; IIP3 by 0.03 dB)
.param t_settle=200e-9 t_window=1e-6 t_step=8e-12

* tones, antiphase halves
bt1_p 0 rf_p_r i = {tone_emf/25}*sin({2*pi*(f_lo + df1)}*time)
bt1_n 0 rf_n_r i = {-tone_emf/25}*sin({2*pi*(f_lo + df1)}*time)
bt2_p 0 rf_p_r i = {tone_emf/25}*sin({2*pi*(f_lo + df2)}*time)
bt2_n 0 rf_n_r i = {-tone_emf/25}*sin({2*pi*(f_lo + df2)}*time)

* parameters as node voltages, for the control section
vp_flo  p_flo  0 {f_lo}
vp_df1  p_df1  0 {df1}
vp_df2  p_df2  0 {df2}
vp_emf  p_emf  0 {tone_emf}
vp_set  p_set  0 {t_settle}
vp_win  p_win  0 {t_window}
vp_step p_step 0 {t_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(xdut.xcore.g_p) v(xdut.xcore.g_n)
+ v(p_flo) v(p_df1) v(p_df2) v(p_emf) v(p_set) v(p_win) v(p_step)

* times, from the parameters
op
let t_from = v(p_set)
let t_to = v(p_set) + v(p_win)
let t_step = v(p_step)
let f_lo = v(p_flo)
let df1 = v(p_df1)
let df2 = v(p_df2)
set t_from = "$&t_from"
set t_to = "$&t_to"
set t_step = "$&t_step"
set f_lo = "$&f_lo"
set df1 = "$&df1"
set df2 = "$&df2"

* index of the tables for twotone.py
echo "# file tone_emf_v f_lo_hz df1_hz df2_hz t_from_s t_to_s t_step_s" > twotone.txt

* levels in dB below 1 mW
foreach level 30 24
  alterparam tone_dbm = -$level
  reset
  tran $t_step $t_to $t_from $t_step
  let vif = v(if_p) - v(if_n)
  let vgate = v(xdut.xcore.g_p) - v(xdut.xcore.g_n)
  wrdata twotone_m{$level}.dat vif vgate
  let emf = v(p_emf)[0]
  echo "twotone_m{$level}.dat $&emf $f_lo $df1 $df2 $t_from $t_to $t_step" >> twotone.txt
end
.endc
.end
