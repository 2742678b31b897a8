* robgear hold bench: loop core held at VHOLD while REF and FB run 10 % apart
.include ../circuits/robgear.spice

Vdd vdd 0 {vdd}
Vfix fix 0 {vdd}

* clock receivers: two inverters behind the source impedance
.subckt hold_rx VDD VSS IN OUT
XMn1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends hold_rx

* REF 50 MHz, FB 45 MHz: the search's worst step, both with 100 ps edges behind 50 ohm
Vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rref ref_src ref_in 50
Vfb fb_src 0 pulse(0 {vdd} 7n 100p 100p 11n 22.222n)
Rfb fb_src fb_in 50
xrx_ref fix 0 ref_in ref hold_rx
xrx_fb fix 0 fb_in fb hold_rx

* logic inputs behind 1 kOhm: HOLD and CLR asserted, gear not forced
Vhold hold_src 0 {vdd}
Rhold hold_src hold 1k
Vclr clr_src 0 {vdd}
Rclr clr_src clr 1k
Vfrc frc 0 0
Vfrcv frcv 0 0

xcore vdd 0 ref fb hold clr frc frcv vctrl gear gearb acq va lo hi
+ ib_vco ib_dcc robgear_core
XMld_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the loop left VCTRL and C1 at the top of the window, with VA charged
.ic v(vctrl)=0.75 v(xcore.xlf.n1)=0.75 v(va)=0.9
.option method=trap

.control
* The held state is steady from about 0.2 us on, so the run ends at 1 us and the
* hold figures come from its second half, two and a half REF/FB beats. The source
* edges set the step, and a 1 ns limit between them moved no figure at tt.
tran 5p 1u 0 1n

* judged against the settled VHOLD, since the follower itself is dragged at first
meas tran vhold_v avg v(xcore.vhold) from=0.5u to=1u
let dev = abs(v(vctrl) - vhold_v)
meas tran vctrl_dev max dev from=0.5u to=1u
meas tran settle when dev=5m fall=last
meas tran up_max max v(xcore.up) from=0.1u to=1u
meas tran dn_max max v(xcore.dn) from=0.1u to=1u
meas tran va_max max v(va) from=0.5u to=1u

let vctrl_dev_mv = vctrl_dev*1e3
let settle_us = settle*1e6
let updn_max_v = max(up_max, dn_max)
echo "vctrl_dev_mv = $&vctrl_dev_mv"
echo "settle_us = $&settle_us"
echo "updn_max_v = $&updn_max_v"
echo "va_max_v = $&va_max"
echo "vhold_v = $&vhold_v"
.endc
.end
