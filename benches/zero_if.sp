* ---------------------------------------------------------------------------
* zero_if.sp    Zero-IF gain runs shared by the gain decks
* ---------------------------------------------------------------------------
* For each bulk setting in $bulk_list: RF at phase 0, at 90 degrees and off,
* one transient each. Leaves gain_db_on or gain_db_off, the gate amplitude
* and, with the drive on, the well phase error against lo_p.

.control
set num_threads=1
save v(if_p) v(if_n) v(lo_p) v(xdut.xcore.g_p) v(xdut.xcore.g_n) v(xdut.pw_p)

* windows after five well time constants and the IF filter
let t_settle = 40e-9
let t_end = t_settle + 150/2.44e9
let t_mid = (t_settle + t_end)/2
let window = t_end - t_settle
let w_lo = 2*pi*2.44e9

foreach bulk $bulk_list
  alterparam bulk_a=$bulk
  alterparam bulk_b=$bulk
  foreach run 0 90 180
    if $run = 180
      alterparam rf_emf=0
    else
      alterparam rf_emf=3.3m
      alterparam rf_phase=$run
    end
    reset
    tran 4p $&t_end 0 4p

    * IF shift and gate phasor
    let vif = v(if_p) - v(if_n)
    let vgate = v(xdut.xcore.g_p) - v(xdut.xcore.g_n)
    let gate_c = vgate*cos(w_lo*time)
    let gate_s = vgate*sin(w_lo*time)
    meas tran dc avg vif from=$&t_settle to=$&t_end
    meas tran gate_ci integ gate_c from=$&t_settle to=$&t_end
    meas tran gate_si integ gate_s from=$&t_settle to=$&t_end
    set dc_$run = "$&dc"
    set gc_$run = "$&gate_ci"
    set gs_$run = "$&gate_si"

    * well settled and in phase
    meas tran well_first avg v(xdut.pw_p) from=$&t_settle to=$&t_mid
    meas tran well_second avg v(xdut.pw_p) from=$&t_mid to=$&t_end
    let drift = abs(well_second - well_first)
    set drift_$run = "$&drift"
    let well_c = v(xdut.pw_p)*cos(w_lo*time)
    let well_s = v(xdut.pw_p)*sin(w_lo*time)
    let lo_c = v(lo_p)*cos(w_lo*time)
    let lo_s = v(lo_p)*sin(w_lo*time)
    meas tran well_ci integ well_c from=$&t_settle to=$&t_end
    meas tran well_si integ well_s from=$&t_settle to=$&t_end
    meas tran lo_ci integ lo_c from=$&t_settle to=$&t_end
    meas tran lo_si integ lo_s from=$&t_settle to=$&t_end
    set wci_$run = "$&well_ci"
    set wsi_$run = "$&well_si"
    set lci_$run = "$&lo_ci"
    set lsi_$run = "$&lo_si"
  end

  * gain from the two quadrature parts
  let i_part = $dc_0 - $dc_180
  let q_part = $dc_90 - $dc_180
  let amp_0 = 2/window*sqrt(($gc_0 - $gc_180)^2 + ($gs_0 - $gs_180)^2)
  let amp_90 = 2/window*sqrt(($gc_90 - $gc_180)^2 + ($gs_90 - $gs_180)^2)
  let gate_amp = (amp_0 + amp_90)/2
  let gain = sqrt(i_part^2 + q_part^2)/gate_amp
  let dr_a = $drift_0
  let dr_b = $drift_90
  let dr_c = $drift_180
  let dr_ab = (dr_a + dr_b + abs(dr_a - dr_b))/2
  let drift_mv = 1e3*(dr_ab + dr_c + abs(dr_ab - dr_c))/2
  let w_c = $wci_180
  let w_s = $wsi_180
  let l_c = $lci_180
  let l_s = $lsi_180
  let well_amp = 2/window*sqrt(w_c^2 + w_s^2)
  * phases by quadrant, since the control language has no atan2
  let ph_well = atan(w_s/w_c) + pi*(w_c lt 0)
  let ph_lo = atan(l_s/l_c) + pi*(l_c lt 0)
  * the sine integral carries minus the phase, so lag prints negative
  let well_phase = 180/pi*(ph_lo - ph_well)
  * figures kept as strings, since each run's vectors stay in its own plot
  let g_db = db(gain)
  let g_amp = 1e3*gate_amp
  let g_off = 1e3*$dc_180
  let w_amp = 1e3*well_amp
  let w_err = well_phase - 360*floor((well_phase + 180)/360)
  if $bulk = 1
    set zif_gain_on = "$&g_db"
    set zif_gate_on = "$&g_amp"
    set zif_offset_on = "$&g_off"
    set zif_drift_on = "$&drift_mv"
    set zif_swing = "$&w_amp"
    set zif_phase = "$&w_err"
  else
    set zif_gain_off = "$&g_db"
    set zif_gate_off = "$&g_amp"
    set zif_offset_off = "$&g_off"
    set zif_drift_off = "$&drift_mv"
  end
end

* figures as vectors of the last plot
if $?zif_gain_on
  let gain_db_on = $zif_gain_on
  let gate_amp_on_mv = $zif_gate_on
  let offset_on_mv = $zif_offset_on
  let well_drift_on_mv = $zif_drift_on
  let well_swing_mv = $zif_swing
  let well_phase_err_deg = $zif_phase
end
if $?zif_gain_off
  let gain_db_off = $zif_gain_off
  let gate_amp_off_mv = $zif_gate_off
  let offset_off_mv = $zif_offset_off
  let well_drift_off_mv = $zif_drift_off
end
.endc
