mixer stability: loop gain of every self-biased bulk driver stage
* ---------------------------------------------------------------------------
* stability.sp    Loop gain of the bulk driver stages, whole mixer
* ---------------------------------------------------------------------------
* Middlebrook voltage injection at each vlgN, one AC run per loop, with
* T = -v(inverter side)/v(resistor side). A loop with no unity-gain
* crossing prints a margin of 0, so it fails rather than passes.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param lo_cm=1.15
.temp 27

.include ip/mixer.sp

* supplies and bench currents
vdd   vdd 0      {vdd}
iref  vdd iref   100u
ith   vdd ith    10u

* bulk drive on
ven   en_s 0     {vdd}
ren   en_s bulk_en 1k

* LO at its common mode, 50 ohm per side
vlo_p lo_p_s 0   {lo_cm}
vlo_n lo_n_s 0   {lo_cm}
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF port halves, 25 ohm each
vrf_p rf_p_s 0   0
vrf_n rf_n_s 0   0
rrf_p rf_p_s rf_p 25
rrf_n rf_n_s rf_n 25

* comparator clock idle
vclk  clk_s 0    0
rclk  clk_s cmp_clk 1k

* IF loads
rif_p if_p 0 10k
rif_n if_n 0 10k
cif_p if_p 0 1p
cif_n if_n 0 1p

xdut rf_p rf_n lo_p lo_n if_p if_n iref bulk_en ith cmp_clk cmp_q vdd 0 mixer

.control
set num_threads=1
let pm_worst = 180

foreach drv bd_p bd_n
  foreach stage 1 2
    alter @v.xdut.xcore.x{$drv}.vlg{$stage}[acmag] = 1
    ac dec 50 1e5 100e9
    let tloop = -v(xdut.xcore.x{$drv}.o{$stage})/v(xdut.xcore.x{$drv}.f{$stage})
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    let fu = 0
    let phu = -180
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph when tdb=0 fall=1
    let pm = 180 + phu
    if fu = 0
      let pm = 0
    end
    echo "pm_{$drv}_lg{$stage} = $&pm"
    echo "fu_{$drv}_lg{$stage} = $&fu"
    if pm < pm_worst
      let pm_worst = pm
    end
    alter @v.xdut.xcore.x{$drv}.vlg{$stage}[acmag] = 0
  end
end

echo "phase_margin_deg = $&pm_worst"
.endc

.end
