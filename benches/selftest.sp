* selftest: pass at the nominal tone, fail 10 dB below, both bulk settings
* ---------------------------------------------------------------------------
* selftest.sp    Self-test at the nominal tone and 10 dB below
* ---------------------------------------------------------------------------
* The tester's 10 MHz LO at 600 mVpp and 11 MHz tone, into the whole mixer
* through the port's L-section. One continuous transient per tone level:
* detector released, bulk drive on, strobes, bulk drive off, strobes. pass
* is 1 only when the nominal tone passes both reads and the tone 10 dB
* below fails both.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../ip/mixer.sp

.include fixture.sp

.control
set st_index = ( 1 2 )
set st_cases = ( nom low )
* the nominal tone is 70 mV EMF a half, -13.1 dBm at the port
set st_emf   = ( 70m 22.14m )
set st_skew  = ( 0 0 )
set st_vpp   = ( 0.6 0.6 )
set st_stop  = ( 1 1 )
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
echo "pass = $&pass"
.endc
.end
