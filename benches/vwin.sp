* vwin testbench: trip points on a slow VCTRL ramp, power
.include ../circuits/bias.spice
.include ../circuits/vwin.spice

* separate supplies so the comparators' own power can be read
VDDB vddb 0 PWL(0 0 100n {vdd})
VDDW vddw 0 PWL(0 0 100n {vdd})
XB vddb 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
XW vddw 0 vctrl vwlo vwhi ib_win lo hi vwin

* the other bias outputs into consumer diodes
XL1 ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCH vhold 0 cap_cmim w=141u l=141u

* VCTRL ramps 0.2 -> 1.0 -> 0.2 V behind the loop filter's C2, at 5 mV/us
* through 0.36-0.44 V and 0.70-0.84 V and at 0.2 V/us elsewhere
* The comparators take about 50 ns to decide, which at 5 mV/us moves a trip
* point by a quarter of a millivolt.
VRAMP vramp 0 PWL(0 0.2 1u 0.2 1.8u 0.36 17.8u 0.44 19.1u 0.70 47.1u 0.84 47.9u 1.0
+ 48.7u 0.84 76.7u 0.70 78u 0.44 94u 0.36 94.8u 0.2)
RRAMP vramp vctrl 1k
XC2 vctrl 0 cap_cmim w=50u l=50u

* lock logic gates on the outputs
XGLN lob lo 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGLP lob lo vddw vddw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGHN hib hi 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGHP hib hi vddw vddw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=trap
.control
set num_threads=1
tran 1n 94.8u 0 10n

meas tran vsup avg v(vddw) from=0.5u to=1u
let half = vsup/2
meas tran vl avg v(vwlo) from=0.5u to=1u
meas tran vw avg v(vwhi) from=0.5u to=1u
meas tran vh avg v(vhold) from=0.5u to=1u

* VCTRL at each output edge: LO asserts on the way down, HI on the way up
let tlo_off = -1
let tlo_on = -1
let thi_on = -1
let thi_off = -1
meas tran tlo_off when v(lo)=$&half fall=1 from=1u to=47.9u
meas tran tlo_on when v(lo)=$&half rise=1 from=47.9u to=94.8u
meas tran thi_on when v(hi)=$&half rise=1 from=1u to=47.9u
meas tran thi_off when v(hi)=$&half fall=1 from=47.9u to=94.8u
let lo_release = -1
let lo_assert = -1
let hi_assert = -1
let hi_release = -1
if tlo_off > 0
  meas tran lo_release find v(vctrl) at=$&tlo_off
end
if tlo_on > 0
  meas tran lo_assert find v(vctrl) at=$&tlo_on
end
if thi_on > 0
  meas tran hi_assert find v(vctrl) at=$&thi_on
end
if thi_off > 0
  meas tran hi_release find v(vctrl) at=$&thi_off
end
let lo_hyst_mv = (lo_release - lo_assert)*1e3
let hi_hyst_mv = (hi_assert - hi_release)*1e3

* room between VHOLD and the higher LO edge, so a loop released at VHOLD is never flagged
let lo_top = lo_assert
if lo_release > lo_assert
  let lo_top = lo_release
end
let hold_margin_mv = (vh - lo_top)*1e3

* comparator power over the whole ramp
let pvw = -v(vddw)*i(VDDW)
meas tran pw avg pvw from=1u to=94.8u
let power_uw = pw*1e6

* both edges of each flag under one name, so each row holds both
echo "trip_low_v = $&lo_assert"
echo "trip_low_v = $&lo_release"
echo "trip_high_v = $&hi_assert"
echo "trip_high_v = $&hi_release"
echo "lo_assert_v = $&lo_assert"
echo "hi_assert_v = $&hi_assert"
echo "lo_hyst_mv = $&lo_hyst_mv"
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "vwlo_v = $&vl"
echo "vwhi_v = $&vw"
echo "vhold_v = $&vh"
echo "hold_margin_mv = $&hold_margin_mv"
echo "power_uw = $&power_uw"
.endc
.end
