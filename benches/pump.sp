* robgear pump bench: cp_main and cp_wide currents, compliance window, ripple
.include ../circuits/bias.spice
.include ../circuits/cp_main.spice
.include ../circuits/cp_wide.spice
.include ../circuits/lf.spice

Vdd vdd 0 {vdd}

* switch drivers: one inverter behind the source impedance, 50 ps edges
.subckt pump_drv VDD VSS IN OUT
XMn OUT IN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp OUT IN VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends pump_drv

* bias, the unused outputs into their consumers' diodes
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
XMld_lsi ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP and DN together for 200 ps at 50 MHz, as in lock
* The sources are inverted because each driver inverts. Their dc values set the
* static states of the sweeps.
Vupi upi_src 0 dc 0 pulse({vdd} 0 5n 40p 40p 160p 20n)
Rupi upi_src upi 100
Vupbi upbi_src 0 dc {vdd} pulse(0 {vdd} 5n 40p 40p 160p 20n)
Rupbi upbi_src upbi 100
Vdni dni_src 0 dc {vdd} pulse({vdd} 0 5n 40p 40p 160p 20n)
Rdni dni_src dni 100
Vdnbi dnbi_src 0 dc 0 pulse(0 {vdd} 5n 40p 40p 160p 20n)
Rdnbi dnbi_src dnbi 100
xdrv_up vdd 0 upi up pump_drv
xdrv_upb vdd 0 upbi upb pump_drv
xdrv_dn vdd 0 dni dn pump_drv
xdrv_dnb vdd 0 dnbi dnb pump_drv

* lsi inputs and wiring on the pfd outputs
Cw_up up 0 6f
Cw_upb upb 0 4f
Cw_dn dn 0 6f
Cw_dnb dnb 0 4f

* gear
* Narrow for the first two sweeps and in the transient until 92 ns, where cp_wide
* is enabled between two pump pulses to catch any charge it puts on VCTRL.
Vgeari geari_src 0 dc {vdd} pulse({vdd} 0 92n 40p 40p 1u 2u)
Rgeari geari_src geari 100
Vgearbi gearbi_src 0 dc 0 pulse(0 {vdd} 92n 40p 40p 1u 2u)
Rgearbi gearbi_src gearbi 100
xdrv_gear vdd 0 geari gear pump_drv
xdrv_gearb vdd 0 gearbi gearb pump_drv

* HOLD low
Vhold hold 0 0

* VCTRL, each pump behind its own 0 V meter
* The 1 mOhm link holds VCTRL in the sweeps and is opened for the transient.
Vctl vctl_src 0 0.6
Rctl vctl_src vctrl 1m
Vmain vctrl vctrl_main 0
Vwide vctrl vctrl_wide 0
xcp_main vdd 0 up upb dn dnb ib_cp vctrl_main cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vctrl_wide cp_wide
xlf vdd 0 vctrl gear gearb hold vhold lf

.ic v(vctrl)=0.6 v(xlf.n1)=0.6
.option method=trap

.control
set num_threads=1
let nominal = 7.5e-6

* narrow gear, UP on: cp_main source current and cp_wide leakage
dc vctl 0.2 1.0 0.005
let supply = v(vdd)
let vsup = supply[0]
set vsup = "$&vsup"
let iup = -i(vmain)
let leak_up = abs(i(vwide))
let lf_leak = abs(i(vctl) + i(vmain) + i(vwide))

* narrow gear, DN on
alter vupi dc=$vsup
alter vupbi dc=0
alter vdni dc=0
alter vdnbi dc=$vsup
dc vctl 0.2 1.0 0.005
let idn = i(vmain)
let leak_dn = abs(i(vwide))

* wide gear, DN on then UP on
alter vgeari dc=0
alter vgearbi dc=$vsup
dc vctl 0.2 1.0 0.005
let iwdn = i(vwide)
alter vupi dc=0
alter vupbi dc=$vsup
alter vdni dc=$vsup
alter vdnbi dc=0
dc vctl 0.2 1.0 0.005
let iwup = -i(vwide)

* figures at 0.6 V (point 80) and over the 0.40 to 0.75 V window (points 40 to 110)
let vc = 0.2 + 0.005*vector(161)
let up = dc1.iup
let dn = dc2.idn
let wup = dc4.iwup
let wdn = dc3.iwdn
let i_up_ua = up[80]*1e6
let i_dn_ua = dn[80]*1e6
let wide_up_ua = wup[80]*1e6
let wide_dn_ua = wdn[80]*1e6
let wide_i_ua = (wide_up_ua + wide_dn_ua)/2
let mismatch = abs(up - dn)/nominal*100
let mismatch_max_pct = vecmax(mismatch[40,110])
let leak = dc1.leak_up
let leak2 = dc2.leak_dn
let leak_up_max = vecmax(leak[40,110])
let leak_dn_max = vecmax(leak2[40,110])
let wide_leak_na = leak_up_max*1e9
if leak_dn_max gt leak_up_max
  let wide_leak_na = leak_dn_max*1e9
end
let lfleak = dc1.lf_leak
let lf_leak_na = vecmax(lfleak[40,110])*1e9

* window, walking out from 0.6 V while both currents stay within 10 % of their
* 0.6 V values and the mismatch stays under 5 % of nominal
let ok = (abs(up - up[80]) lt 0.1*up[80]) & (abs(dn - dn[80]) lt 0.1*dn[80]) & (mismatch lt 5)
let k = 80
while k gt 0
  if ok[k - 1] eq 0
    break
  end
  let k = k - 1
end
let window_lo_v = vc[k]
let k = 80
while k lt 160
  if ok[k + 1] eq 0
    break
  end
  let k = k + 1
end
let window_hi_v = vc[k]

* wide pump window, 10 % of its 0.6 V values
let okw = (abs(wup - wup[80]) lt 0.1*wup[80]) & (abs(wdn - wdn[80]) lt 0.1*wdn[80])
let k = 80
while k gt 0
  if okw[k - 1] eq 0
    break
  end
  let k = k - 1
end
let wide_lo_v = vc[k]
let k = 80
while k lt 160
  if okw[k + 1] eq 0
    break
  end
  let k = k + 1
end
let wide_hi_v = vc[k]

echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "window_lo_v = $&window_lo_v"
echo "window_hi_v = $&window_hi_v"
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "wide_i_ua = $&wide_i_ua"
echo "wide_up_ua = $&wide_up_ua"
echo "wide_dn_ua = $&wide_dn_ua"
echo "wide_lo_v = $&wide_lo_v"
echo "wide_hi_v = $&wide_hi_v"
echo "wide_leak_na = $&wide_leak_na"
echo "lf_leak_na = $&lf_leak_na"

* transient, VCTRL left on the filter
alter vgeari dc=$vsup
alter vgearbi dc=0
alter rctl resistance=1e15
tran 2p 100n 0 10p
let vc_max = -1
let vc_min = 0
let q_main = 0
let q_kick = 0
meas tran vc_max max v(vctrl) from=65n to=85n
meas tran vc_min min v(vctrl) from=65n to=85n
meas tran q_main integ i(vmain) from=65n to=85n
meas tran q_kick integ i(vwide) from=91n to=100n
let ripple_mv = -1
let qnet_fc = 0
let gear_kick_fc = 0
if vc_max gt 0
  let ripple_mv = (vc_max - vc_min)*1e3
  let qnet_fc = -q_main*1e15
  let gear_kick_fc = -q_kick*1e15
end
echo "ripple_mv = $&ripple_mv"
echo "qnet_fc = $&qnet_fc"
echo "gear_kick_fc = $&gear_kick_fc"
.endc
.end
