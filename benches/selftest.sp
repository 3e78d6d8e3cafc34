* selftest: pass at the nominal tone, fail 10 dB below, both bulk settings
* ---------------------------------------------------------------------------
* selftest.sp    Self-test at the nominal tone and 10 dB below
* ---------------------------------------------------------------------------
* The tester's 10 MHz LO at 600 mVpp and 11 MHz tone, into the whole mixer
* through the port's L-section. One test of the sequencer per tone level,
* both in one transient: detector released, bulk drive on, strobes, bulk
* drive off, strobes. pass is 1 only when the nominal tone passes both
* reads and the tone 10 dB below fails both. margin_mv is the least of
* nom_margin_mv (the lower nominal read) and low_margin_mv (the higher low
* read, negated). seq_pass is pass from the sequencer's own reads.
*
* tone_db moves both tones together, for the margin in dB of tone level:
* the nominal read crosses zero tone_db below 0 and the low read tone_db
* above it.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.param tone_db=0
.csparam st_tone_db={tone_db}

.control
* the nominal tone is 50 mV EMF a half, -16.0 dBm at the port
let st_nom = 50e-3*10^(st_tone_db/20)
let st_low = st_nom/sqrt(10)
set st_index = ( 1 2 )
set st_cases = ( nom low )
set st_emf   = ( "$&st_nom" "$&st_low" )
set st_vpp   = ( 0.6 0.6 )
set st_stop  = ( 1 1 )
set st_want1 = ( 1 0 )
set st_want2 = ( 1 0 )
.endc
.include selftest_run.sp
.control
let pass = 0
if $st_on_nom = 1
  if $st_off_nom = 1
    if $st_on_low = 0
      if $st_off_low = 0
        let pass = 1
      end
    end
  end
end
let margin_mv = $st_margin_nom
if $st_margin_low < margin_mv
  let margin_mv = $st_margin_low
end
let seq_pass = 0
if $st_seq_on_nom = 1
  if $st_seq_off_nom = 1
    if $st_seq_on_low = 0
      if $st_seq_off_low = 0
        let seq_pass = $st_seq_done_nom * $st_seq_done_low
      end
    end
  end
end
echo "pass = $&pass"
echo "margin_mv = $&margin_mv"
echo "seq_pass = $&seq_pass"
.endc
.end
