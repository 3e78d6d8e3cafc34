ifbuf block bench: loads, IF filter and followers
* ---------------------------------------------------------------------------
* ifbuf_block.sp    IF buffer bias, headroom and filter response
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../ip/models/junctions.spice
.include ../../ip/ifbuf.sp

.param idc=0.8m
.param iif=20u
.param fif=2meg
.param ilo=100u
.param flo=2.44g

* supplies
* The buffer has its own supply and ground sources so that its follower
* current can be read apart from the bench's bias and loads.
vdd     vdd    0   {vdd}
vddbuf  vddbuf vdd 0
vssbuf  vssbuf 0   0

* bias copy, as in gm
iref  vdd vbn 100u
xmb   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
cbn   vbn 0 1p

* quad drains as currents: 0.8 mA, 2 MHz and 2.44 GHz differential
iq_p  out_p 0 dc {idc} ac 1
+ sin({idc} {iif} {fif} 0 0 0)
iq_n  out_n 0 dc {idc} ac 1 180
+ sin({idc} {-iif} {fif} 0 0 0)
ilo_p out_p 0 dc 0 sin(0 {ilo} {flo} 0 0 0)
ilo_n out_n 0 dc 0 sin(0 {-ilo} {flo} 0 0 0)
* quad drain junctions and wiring, estimate
cq_p  out_p 0 50f
cq_n  out_n 0 50f

xbuf  out_p out_n if_p if_n vbn vddbuf vssbuf ifbuf

* IF loads
rl_p  if_p 0 10k
cl_p  if_p 0 1p
rl_n  if_n 0 10k
cl_n  if_n 0 1p

.control
set num_threads=1
save v(vdd) v(out_p) v(out_n) v(if_p) v(if_n) i(vddbuf) i(vssbuf)

* differential response
ac dec 40 1k 10g
let zout = v(out_p) - v(out_n)
let zif  = v(if_p) - v(if_n)
meas ac zout_dc  find vdb(zout) at=1k
meas ac zout_2m  find vdb(zout) at=2meg
meas ac zout_11m find vdb(zout) at=11meg
meas ac zif_2m   find vdb(zif) at=2meg
meas ac zif_2g44 find vdb(zif) at=2.44g
meas ac zif_4g88 find vdb(zif) at=4.88g
let droop = vdb(zout) - zout_dc + 3.0103
meas ac fpole    when droop=0
let loss_2m_db  = zout_dc - zout_2m
let att_11m_db  = zout_dc - zout_11m
let gain_sf_db  = zif_2m - zout_2m
let att_2g44_db = zif_2m - zif_2g44
let att_4g88_db = zif_2m - zif_4g88
let fpole_mhz   = fpole/1e6
echo "gain_sf_db = $&gain_sf_db"
echo "att_2g44_db = $&att_2g44_db"
echo "att_4g88_db = $&att_4g88_db"
echo "loss_2m_db = $&loss_2m_db"
echo "att_11m_db = $&att_11m_db"
echo "fpole_mhz = $&fpole_mhz"

* common-mode response at twice the LO
alter @iq_n[acphase] = 0
ac lin 1 4.88g 4.88g
let zcm_4g88_ohm = mag((v(if_p) + v(if_n))/2)
echo "zcm_4g88_ohm = $&zcm_4g88_ohm"
alter @iq_n[acphase] = 180

* bias, headroom and signal in time
tran 20p 1.3u 0 20p
meas tran vout_dc   avg v(out_p) from=0.8u to=1.3u
meas tran vif_dc    avg v(if_p)  from=0.8u to=1.3u
meas tran vifn_dc   avg v(if_n)  from=0.8u to=1.3u
meas tran ivdd      avg i(vddbuf) from=0.8u to=1.3u
meas tran ivss      avg i(vssbuf) from=0.8u to=1.3u
meas tran vifp_min  min v(if_p)  from=0.3u to=1.3u
meas tran vifn_min  min v(if_n)  from=0.3u to=1.3u
let vifd = v(if_p) - v(if_n)
meas tran vifd_pp   pp  vifd from=0.8u to=1.3u
meas tran vsupply   avg v(vdd) from=0.8u to=1.3u
let vsink_min  = min(vifp_min, vifn_min)
let current_ua = ivss/2*1e6
* follower current is the supply current less the two loads' idc
let power_mw   = (-ivdd - 2*@iq_p[dc])*vsupply*1e3
let vif_pp_mv  = vifd_pp*1e3

echo "vout_dc = $&vout_dc"
echo "vif_dc = $&vif_dc"
echo "vsink_min = $&vsink_min"
echo "current_ua = $&current_ua"
echo "power_mw = $&power_mw"
echo "vif_pp_mv = $&vif_pp_mv"
.endc
.end
