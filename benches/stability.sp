mixer stability: loop gain of every self-biased bulk driver stage
* ---------------------------------------------------------------------------
* stability.sp    Loop gain of the bulk driver stages, whole mixer
* ---------------------------------------------------------------------------
* Middlebrook voltage injection at each vlgN, one AC run per loop, with
* T = -v(inverter side)/v(resistor side). A loop with no unity-gain
* crossing prints a margin of 0, so it fails rather than passes.
* The four resistor-fed inverters are the IP's only feedback amplifiers.
* The bias nodes (vbn, vbp, vg) are diode ties, one node each, and are
* shown settling by the start-up bench instead.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

* LO at its common mode, bulk drive on
.param lo_vpp=0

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
