* lsi testbench: threshold duty, Schmitt window, attack, clamp, decay, force and clear
.include ../circuits/bias.spice
.include ../circuits/lsi.spice

.param period=20n
.param edge=40p

* PFD-like output stage
.subckt lsi_tb_drive IN OUT VDD VSS
XMP OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lsi_tb_drive

* one cp_wide switch pair and an lf pass gate, about 30 fF
.subckt lsi_tb_gate_load G VDD VSS
XMN VSS G VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP VDD G VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lsi_tb_gate_load

* logic input standing for the lock detector
.subckt lsi_tb_logic_load A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lsi_tb_logic_load

* supplies and bias
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
* The five 10 uA legs of one bias block are equal mirrors, so every indicator
* instance takes one of them.
XB vdd 0 ibt1 iba_leg ibt2 ibs ibf vhold vwlo vwhi bias
VIBA iba_leg iba 0
VLOW low 0 0

* attack, clamp and decay
* 24 UP pulses of 8 ns fill C_A up to the clamp, then 200 ps UP and DN pulses stand
* for a locked PFD. The driver inverts, so the sources idle high.
VUA1 upa1 0 pulse({vdd} 0 20n {edge} {edge} 7.96n {period} 24)
VUA2 upa upa1 pulse(0 {-vdd} 500n {edge} {edge} 0.16n {period})
VDA dna1 0 pulse({vdd} 0 500n {edge} {edge} 0.16n {period})
RUA upa upa_g 100
RDA dna1 dna_g 100
XUA upa_g up_a vdd 0 lsi_tb_drive
XDA dna_g dn_a vdd 0 lsi_tb_drive
XA vdda 0 up_a dn_a iba low low low gear_a gearb_a va_a acq_a lsi
XLA1 gear_a vdd 0 lsi_tb_gate_load
XLA2 gearb_a vdd 0 lsi_tb_gate_load
XLA3 acq_a vdd 0 lsi_tb_logic_load

* threshold, two OR duties either side of 5 %
VUT1 upt1 0 pulse({vdd} 0 10n {edge} {edge} 0.56n {period})
VUT2 upt2 0 pulse({vdd} 0 10n {edge} {edge} 1.36n {period})
RUT1 upt1 upt1_g 100
RUT2 upt2 upt2_g 100
XUT1 upt1_g up_t1 vdd 0 lsi_tb_drive
XUT2 upt2_g up_t2 vdd 0 lsi_tb_drive
XT1 vdd 0 up_t1 low ibt1 low low low gear_t1 gearb_t1 va_t1 acq_t1 lsi
XT2 vdd 0 up_t2 low ibt2 low low low gear_t2 gearb_t2 va_t2 acq_t2 lsi
.ic v(va_t1)=0.6 v(va_t2)=0.6

* Schmitt window, VA ramped through 1 kOhm
VRS ramp 0 pwl(0 0 2u {vdd} 4u 0)
RRS ramp va_s 1k
XS vdd 0 low low ibs low low low gear_s gearb_s va_s acq_s lsi

* force and clear
* FRC forces GEAR high while ACQ is 0, then low while ACQ is 1; CLR follows.
VUF upf 0 pulse({vdd} 0 400n {edge} {edge} 7.96n {period})
RUF upf upf_g 100
XUF upf_g up_f vdd 0 lsi_tb_drive
VFRC frc_s 0 pwl(0 0 200n 0 {200n+edge} {vdd} 1100n {vdd} {1100n+edge} 0)
VFRCV frcv_s 0 pwl(0 {vdd} 800n {vdd} {800n+edge} 0)
VCLR clr_s 0 pwl(0 0 1300n 0 {1300n+edge} {vdd})
RFRC frc_s frc_f 100
RFRCV frcv_s frcv_f 100
RCLR clr_s clr_f 100
XF vdd 0 up_f low ibf clr_f frc_f frcv_f gear_f gearb_f va_f acq_f lsi
XLF1 gear_f vdd 0 lsi_tb_gate_load
XLF2 gearb_f vdd 0 lsi_tb_gate_load

.control
set num_threads=1
option method=trap
tran 0.5n 4u
let vsup = v(vdd)[0]
let half = vsup/2
let period = 20n

* threshold: VA slopes sampled just ahead of a pulse, widths at the UP pin
meas tran va1a find v(va_t1) at=209n
meas tran va1b find v(va_t1) at=1009n
meas tran va2a find v(va_t2) at=209n
meas tran va2b find v(va_t2) at=1009n
let w1 = 0
let w2 = 0
meas tran w1 trig v(up_t1) val=half rise=5 targ v(up_t1) val=half fall=5
meas tran w2 trig v(up_t2) val=half rise=5 targ v(up_t2) val=half fall=5
let s1 = (va1b - va1a)/0.8
let s2 = (va2b - va2a)/0.8
let d1 = 100*w1/period
let d2 = 100*w2/period
let threshold_pct = 99
if (s1 < 0) & (s2 > 0)
  let threshold_pct = d1 + (d2 - d1)*(-s1)/(s2 - s1)
end
echo "duty1_pct = $&d1"
echo "duty2_pct = $&d2"
echo "slope1_v_per_us = $&s1"
echo "slope2_v_per_us = $&s2"
echo "threshold_pct = $&threshold_pct"

* Schmitt window
let vh_v = 0
let vl_v = 0
meas tran vh_v find v(va_s) when v(acq_s)=half rise=1
meas tran vl_v find v(va_s) when v(acq_s)=half fall=1
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"

* attack, clamp, decay
let attack_us = 99
let tgr = 0
meas tran tgr when v(gear_a)=half rise=1
if tgr > 20n
  let attack_us = (tgr - 20n)*1e6
end
let clamp_v = 0
meas tran clamp_v avg v(va_a) from=400n to=500n
let decay_us = 99
let tgf = 0
meas tran tgf when v(gear_a)=half fall=1
if tgf > 500n
  let decay_us = (tgf - 500n)*1e6
end
let wlock = 0
meas tran wlock trig v(up_a) val=half rise=40 targ v(up_a) val=half fall=40
let wlock_ps = wlock*1e12
let ib = 0
meas tran ib avg i(VIBA) from=3.5u to=4u
let ib_ua = ib*1e6
echo "ib_lsi_ua = $&ib_ua"
let ilock = 0
meas tran ilock avg i(VDDA) from=3.5u to=4u
let power_uw = -ilock*vsup*1e6
echo "attack_us = $&attack_us"
echo "clamp_v = $&clamp_v"
echo "lock_pulse_ps = $&wlock_ps"
echo "decay_us = $&decay_us"
echo "power_uw = $&power_uw"

* force and clear
meas tran g1 find v(gear_f) at=350n
meas tran b1 find v(gearb_f) at=350n
meas tran a1 find v(acq_f) at=350n
meas tran g2 find v(gear_f) at=1000n
meas tran b2 find v(gearb_f) at=1000n
meas tran a2 find v(acq_f) at=1000n
meas tran g3 find v(gear_f) at=1250n
meas tran a3 find v(acq_f) at=1250n
meas tran v4 find v(va_f) at=1500n
meas tran g4 find v(gear_f) at=1500n
meas tran a4 find v(acq_f) at=1500n
let force_ok = 0
if (g1 > 0.9*vsup) & (b1 < 0.1*vsup) & (a1 < 0.1*vsup) & (g2 < 0.1*vsup) & (b2 > 0.9*vsup) & (a2 > 0.9*vsup) & (g3 > 0.9*vsup)
  let force_ok = 1
end
let clear_ok = 0
if (v4 < 0.05) & (a4 < 0.1*vsup) & (g4 < 0.1*vsup)
  let clear_ok = 1
end
echo "force_ok = $&force_ok"
echo "clear_ok = $&clear_ok"

* GEAR/GEARB crossing skew on the forced edges
let tr1 = 0
let tr2 = 0
let tf1 = 0
let tf2 = 0
meas tran tr1 when v(gear_f)=half rise=1
meas tran tf1 when v(gearb_f)=half fall=1
meas tran tr2 when v(gear_f)=half fall=1
meas tran tf2 when v(gearb_f)=half rise=1
let skew_ps = 1e12*abs(tr1 - tf1)
if abs(tr2 - tf2) > abs(tr1 - tf1)
  let skew_ps = 1e12*abs(tr2 - tf2)
end
echo "gear_skew_ps = $&skew_ps"
.endc

.end
