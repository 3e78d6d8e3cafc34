* ---------------------------------------------------------------------------
* fixture.sp    Sources, L-section and IF loads around the mixer
* ---------------------------------------------------------------------------
* Included by every whole-mixer deck. A deck sets its own conditions with
* .param lines after this file, since the last .param of a name wins.

* default conditions
.param i_ref=100u i_th=1.65u
.param f_lo=2.44e9 lo_vpp=0.6 lo_cm=1.25 lo_delay=0
.param f_rf=2.44e9 rf_emf=0 rf_phase=0 rf_stop=1
.param bulk_a=1 bulk_b=1 t_toggle=1
.param clk_v=0 f_clk=4e6 n_clk=4 clk_delay=0 clk_delay2=1
.param ramp=0 t_ramp=1n
.param iref_off=0 t_iref_on=1n t_iref=1n
.param dip=0 t_dip=1 t_fall=100n t_rise=100n
.param det_a=1 det_b=1 t_det=0 tr_det=2n

* L-section, Q of 10 at 2.44 GHz
.param l_sec=4.0n r_sec={2*3.14159265*2.44e9*l_sec/10} c_sec=0.75p

* supply and bench currents
* ramp brings the supply and iref up from zero over t_ramp; iref_off holds
* iref at zero until t_iref_on after that and raises it over t_iref; dip
* takes that fraction off the supply from t_dip and puts it back.
vdd   vdd 0 pwl(0 {(1-ramp)*vdd} {t_ramp} {vdd} {t_dip} {vdd} {t_dip+t_fall} {(1-dip)*vdd}
+ {t_dip+t_fall+t_rise} {vdd})
iref  vdd iref pwl(0 {(1-ramp)*(1-iref_off)*i_ref} {t_ramp} {(1-iref_off)*i_ref}
+ {t_ramp+t_iref_on} {(1-iref_off)*i_ref} {t_ramp+t_iref_on+t_iref} {i_ref})
ith   vdd ith {i_th}

* LO, 50 ohm per side
vlo_p lo_p_s 0 sin({lo_cm} {lo_vpp/4} {f_lo} {lo_delay} 0 0)
vlo_n lo_n_s 0 sin({lo_cm} {lo_vpp/4} {f_lo} {lo_delay} 0 180)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF port, two antiphase halves of 25 ohm
* The generator is gated off at rf_stop; a whole number of tone periods
* there keeps the step free of a jump.
brf_p rf_p_s 0 v = {rf_emf}*sin({2*pi*f_rf}*(time-{lo_delay}) + {rf_phase*pi/180})*(time >= {lo_delay})*(time < {rf_stop})
brf_n rf_n_s 0 v = -{rf_emf}*sin({2*pi*f_rf}*(time-{lo_delay}) + {rf_phase*pi/180})*(time >= {lo_delay})*(time < {rf_stop})
rrf_p rf_p_s rf_p_r 25
rrf_n rf_n_s rf_n_r 25
lsec_p rf_p_r rf_p_l {l_sec}
lsec_n rf_n_r rf_n_l {l_sec}
rsec_p rf_p_l rf_p {r_sec}
rsec_n rf_n_l rf_n {r_sec}
csec_p rf_p 0 {c_sec}
csec_n rf_n 0 {c_sec}

* bulk_en steps from bulk_a to bulk_b at t_toggle, through its source
* resistance. The comparator clock idles at 0 unless clk_v is set; it then
* gives two bursts of n_clk strobes, from clk_delay and from clk_delay2.
vben  ben_s 0 pwl(0 {bulk_a*vdd} {t_toggle} {bulk_a*vdd} {t_toggle+1n} {bulk_b*vdd})
rben  ben_s bulk_en 1k
vclk  clk_s clk_m pulse(0 {clk_v} {clk_delay} 1n 1n {0.5/f_clk-1n} {1/f_clk} {n_clk})
vclk2 clk_m 0 pulse(0 {clk_v} {clk_delay2} 1n 1n {0.5/f_clk-1n} {1/f_clk} {n_clk})
rclk  clk_s cmp_clk 1k

* det_en steps from det_a to det_b (fractions of vdd) at t_det, with an edge
* of tr_det, through its source resistance. The default, high from t = 0,
* leaves the detector released as in the gain-type benches; the start-up
* bench holds it low and the self-test decks raise it at t = 0.
vden  den_s 0 pulse({det_a*vdd} {det_b*vdd} {t_det} {tr_det} 1n 1 2)
rden  den_s det_en 1k

xdut rf_p rf_n lo_p lo_n if_p if_n iref bulk_en ith cmp_clk cmp_q det_en vdd 0 mixer

* IF load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif_p if_p 0 10k
rif_n if_n 0 10k
