* bias testbench: start-up, output currents, taps, VHOLD settling, power
.include ../circuits/bias.spice

* supply ramps from 0 V in 100 ns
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
compose ibs values $&i1 $&i2 $&i3 $&i4 $&i5
let ibmin = vecmin(ibs)
let ibmax = vecmax(ibs)

* start-up: last entry into the 5 % band of every output
let e1 = abs(i(VP1)/i1 - 1)
let e2 = abs(i(VP2)/i2 - 1)
let e3 = abs(i(VP3)/i3 - 1)
let e4 = abs(i(VP4)/i4 - 1)
let e5 = abs(i(VP5)/i5 - 1)
let t1 = 99u
let t2 = 99u
let t3 = 99u
let t4 = 99u
let t5 = 99u
meas tran t1 when e1=0.05 fall=last from=0 to=1.5u
meas tran t2 when e2=0.05 fall=last from=0 to=1.5u
meas tran t3 when e3=0.05 fall=last from=0 to=1.5u
meas tran t4 when e4=0.05 fall=last from=0 to=1.5u
meas tran t5 when e5=0.05 fall=last from=0 to=1.5u
compose ts values $&t1 $&t2 $&t3 $&t4 $&t5
let tstart = vecmax(ts) - 100n

* VHOLD settling after the hold switch closes on 0.75 V, then on 0.30 V
let dv = abs(v(cf) - vh)
let s1 = 99u
let s2 = 99u
meas tran s1 when dv=0.005 fall=last from=2.0u to=2.5u
meas tran s2 when dv=0.005 fall=last from=3.0u to=3.5u
let s1 = s1 - 2.0u
let s2 = s2 - 3.0u
compose ss values $&s1 $&s2
let settle_us = vecmax(ss)*1e6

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
let power_uw = pw*1e6
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "vhold_v = $&vh"
echo "vwlo_v = $&vl"
echo "vwhi_v = $&vw"
echo "startup_us = $&startup_us"
echo "vhold_settle_us = $&settle_us"
echo "vhold_0pf_ring_pct = $&ring_pct"
echo "power_uw = $&power_uw"
.endc
.end
