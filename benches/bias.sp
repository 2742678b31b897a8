* bias testbench: start-up, output currents, taps, VHOLD settling, power
.include ../circuits/bias.spice

* supply ramps from 0 V in 100 ns, so every node starts at 0 V
VDD vdd 0 PWL(0 0 100n {vdd})
XB vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias

* consumer diodes, each behind a 0 V current probe
VP1 ib_cp d1 0
XL1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP2 ib_lsi d2 0
XL2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP3 ib_vco d3 0
XL3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP4 ib_dcc d4 0
XL4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VP5 ib_win d5 0
XL5 d5 d5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* zero-current start
* From any supply ramp the core gets going by itself, because its loop gain is
* above 1 in weak inversion, so that start says nothing about the start-up
* device. This copy starts with the supply up and the core held at VPB = VDD,
* VNB = 0 V, the state that the start-up device exists to leave.
VDD2 vdd2 0 {vdd}
XB2 vdd2 0 zq1 zq2 zq3 zq4 zq5 nc2_hold nc2_wlo nc2_whi bias
.ic v(xb2.vpb)={vdd} v(xb2.vnb)=0
VQ1 zq1 z1 0
XZ1 z1 z1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VQ2 zq2 z2 0
XZ2 z2 z2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VQ3 zq3 z3 0
XZ3 z3 z3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VQ4 zq4 z4 0
XZ4 z4 z4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VQ5 zq5 z5 0
XZ5 z5 z5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator gates on the taps
XG1 0 vwlo 0 0 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2 0 vwhi 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loop filter C1 + C2 behind a hold switch, 30 pF
XC1 cf 0 cap_cmim w=141u l=141u
XSHN vhold hold cf 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSHP vhold holdb cf vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* preset switch charges the filter to 0.75 V, later to 0.30 V, while the hold
* switch is open; closing the hold switch then hands VHOLD the whole step
VSET vset 0 PWL(0 0.75 2.4u 0.75 2.41u 0.30)
XSPN vset preset cf 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSPP vset presetb cf vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* switch controls, 50 ps edges behind 100 ohm
VHOLD hold_s 0 PWL(0 {vdd} 1.5u {vdd} 1.50005u 0 2.0u 0 2.00005u {vdd} 2.5u {vdd} 2.50005u 0 3.0u 0 3.00005u {vdd})
RHOLD hold_s hold 100
VHOLDB holdb_s 0 PWL(0 0 1.5u 0 1.50005u {vdd} 2.0u {vdd} 2.00005u 0 2.5u 0 2.50005u {vdd} 3.0u {vdd} 3.00005u 0)
RHOLDB holdb_s holdb 100
VPRE preset_s 0 PWL(0 0 1.55u 0 1.55005u {vdd} 1.95u {vdd} 1.95005u 0 2.55u 0 2.55005u {vdd} 2.95u {vdd} 2.95005u 0)
RPRE preset_s preset 100
VPREB presetb_s 0 PWL(0 {vdd} 1.55u {vdd} 1.55005u 0 1.95u 0 1.95005u {vdd} 2.55u {vdd} 2.55005u 0 2.95u 0 2.95005u {vdd})
RPREB presetb_s presetb 100

* unloaded copy for stability: a 100 kOhm pull-down (a few mV) on VHOLD for
* 0.5 us, then the ringing after its release
VDD0 vdd0 0 PWL(0 0 100n {vdd})
XB0 vdd0 0 nc_cp nc_lsi nc_vco nc_dcc nc_win vhold0 nc_wlo nc_whi bias
RPULL vhold0 pull 100k
XSPD pull kick 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VKICK kick_s 0 PWL(0 0 2.5u 0 2.50005u {vdd} 3.0u {vdd} 3.00005u 0)
RKICK kick_s kick 100

.option method=trap
.control
set num_threads=1
tran 0.2n 3.5u 0 2n

* steady state before the first disturbance
meas tran i1 avg i(VP1) from=1.3u to=1.5u
meas tran i2 avg i(VP2) from=1.3u to=1.5u
meas tran i3 avg i(VP3) from=1.3u to=1.5u
meas tran i4 avg i(VP4) from=1.3u to=1.5u
meas tran i5 avg i(VP5) from=1.3u to=1.5u
meas tran vh avg v(vhold) from=1.3u to=1.5u
meas tran vl avg v(vwlo) from=1.3u to=1.5u
meas tran vw avg v(vwhi) from=1.3u to=1.5u
let psup = -v(vdd)*i(VDD)
meas tran pw avg psup from=1.3u to=1.5u
let ibmin = min(min(min(i1, i2), min(i3, i4)), i5)
let ibmax = max(max(max(i1, i2), max(i3, i4)), i5)

* start-up from 0 V with the ramp and from the zero-current state
* The time is the last sample at which any output is more than 5 % from its
* settled value, counted from the end of the ramp for XB and from 0 for XB2.
* A settled value under half the nominal 10 uA means the bias never started.
meas tran j1 avg i(VQ1) from=1.3u to=1.5u
meas tran j2 avg i(VQ2) from=1.3u to=1.5u
meas tran j3 avg i(VQ3) from=1.3u to=1.5u
meas tran j4 avg i(VQ4) from=1.3u to=1.5u
meas tran j5 avg i(VQ5) from=1.3u to=1.5u
let start_min = min(min(min(j1, j2), min(j3, j4)), min(j5, ibmin))
let early = time le 1.5u
let off_ramp = (abs(i(VP1) - i1) gt 0.05*i1) + (abs(i(VP2) - i2) gt 0.05*i2)
let off_ramp = off_ramp + (abs(i(VP3) - i3) gt 0.05*i3) + (abs(i(VP4) - i4) gt 0.05*i4)
let off_ramp = off_ramp + (abs(i(VP5) - i5) gt 0.05*i5)
let off_zero = (abs(i(VQ1) - j1) gt 0.05*j1) + (abs(i(VQ2) - j2) gt 0.05*j2)
let off_zero = off_zero + (abs(i(VQ3) - j3) gt 0.05*j3) + (abs(i(VQ4) - j4) gt 0.05*j4)
let off_zero = off_zero + (abs(i(VQ5) - j5) gt 0.05*j5)
let t_ramp = vecmax(time*early*(off_ramp gt 0)) - 100n
let t_zero = vecmax(time*early*(off_zero gt 0))
let tstart = max(max(t_ramp, t_zero), 0)
let started = start_min ge 5u
if started = 0
  let tstart = 99u
end

* VHOLD settling after the hold switch closes on 0.75 V, then on 0.30 V
let dv = abs(v(cf) - vh)
let s1 = 99u
let s2 = 99u
meas tran s1 when dv=0.005 fall=last from=2.0u to=2.5u
meas tran s2 when dv=0.005 fall=last from=3.0u to=3.5u
let s1 = s1 - 2.0u
let s2 = s2 - 3.0u
let settle_us = max(s1, s2)*1e6

* unloaded follower: undershoot after the release peak, in % of the dip. The
* peak itself is the output's inductive rise and says nothing about damping.
meas tran v0 avg v(vhold0) from=2.3u to=2.5u
meas tran vdip avg v(vhold0) from=2.9u to=3.0u
* The peak is over within 0.1 us of the release, so the undershoot is looked
* for after that. Finding the peak's own time failed once the peak was gone.
meas tran vvalley min v(vhold0) from=3.1u to=3.5u
let ring_pct = 100*(v0 - vvalley)/(v0 - vdip)

let ib_min_ua = ibmin*1e6
let ib_max_ua = ibmax*1e6
let startup_us = tstart*1e6
let ramp_start_us = t_ramp*1e6
let zero_start_us = t_zero*1e6
let start_min_ua = start_min*1e6
let power_uw = pw*1e6
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "vhold_v = $&vh"
echo "vwlo_v = $&vl"
echo "vwhi_v = $&vw"
echo "startup_us = $&startup_us"
echo "ramp_start_us = $&ramp_start_us"
echo "zero_start_us = $&zero_start_us"
echo "start_min_ua = $&start_min_ua"
echo "vhold_settle_us = $&settle_us"
echo "vhold_0pf_ring_pct = $&ring_pct"
echo "power_uw = $&power_uw"
.endc
.end
