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

* VCTRL ramps 0.2 -> 1.0 -> 0.2 V at 40 mV/us behind the loop filter's C2
VRAMP vramp 0 PWL(0 0.2 1u 0.2 21u 1.0 41u 0.2)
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
tran 1n 41u 0 5n

meas tran vsup avg v(vddw) from=0.5u to=1u
let half = vsup/2
meas tran vl avg v(vwlo) from=0.5u to=1u
meas tran vw avg v(vwhi) from=0.5u to=1u

* VCTRL at each output edge
let tlr = -1
let tlf = -1
let thr = -1
let thf = -1
meas tran tlr when v(lo)=$&half fall=1 from=1u to=21u
meas tran tlf when v(lo)=$&half rise=1 from=21u to=41u
meas tran thr when v(hi)=$&half rise=1 from=1u to=21u
meas tran thf when v(hi)=$&half fall=1 from=21u to=41u
let lo_trip_rise_v = -1
let lo_trip_fall_v = -1
let hi_trip_rise_v = -1
let hi_trip_fall_v = -1
if tlr > 0
  meas tran lo_trip_rise_v find v(vctrl) at=$&tlr
end
if tlf > 0
  meas tran lo_trip_fall_v find v(vctrl) at=$&tlf
end
if thr > 0
  meas tran hi_trip_rise_v find v(vctrl) at=$&thr
end
if thf > 0
  meas tran hi_trip_fall_v find v(vctrl) at=$&thf
end
let lo_trip_v = (lo_trip_rise_v + lo_trip_fall_v)/2
let hi_trip_v = (hi_trip_rise_v + hi_trip_fall_v)/2

* comparator power over the whole ramp
let pvw = -v(vddw)*i(VDDW)
meas tran pw avg pvw from=1u to=41u
let power_uw = pw*1e6

echo "lo_trip_rise_v = $&lo_trip_rise_v"
echo "lo_trip_fall_v = $&lo_trip_fall_v"
echo "hi_trip_rise_v = $&hi_trip_rise_v"
echo "hi_trip_fall_v = $&hi_trip_fall_v"
echo "lo_trip_v = $&lo_trip_v"
echo "hi_trip_v = $&hi_trip_v"
echo "vwlo_v = $&vl"
echo "vwhi_v = $&vw"
echo "power_uw = $&power_uw"
.endc
.end
