* lsi testbench: threshold duty, Schmitt window, attack, clamp, decay, force and clear
.include ../circuits/bias.spice
.include ../circuits/lsi.spice

.param period=20n
.param edge=40p

* The deck holds three circuits, each with the bias block and only the indicators
* that its run measures. search = 0 is the main run with the attack and force
* instances, search = 1 the threshold search, which reruns its one instance eight
* times, and search = 2 the Schmitt window with its 4 us ramp.
.param search=0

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

* a bias output that no indicator takes in this circuit
.subckt lsi_tb_idle_leg D VSS
XMN D D VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lsi_tb_idle_leg

* supplies and bias
* The five 10 uA legs of one bias block are equal mirrors, so every indicator
* instance takes one of them.
VDD vdd 0 {vdd}
XB vdd 0 ibt iba_leg ibx ibs ibf vhold vwlo vwhi bias
VLOW low 0 0
XIX ibx 0 lsi_tb_idle_leg

.if (search == 0)

XIT ibt 0 lsi_tb_idle_leg
VDDA vdda 0 {vdd}
VIBA iba_leg iba 0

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

* force and clear
* FRC forces GEAR high while ACQ is 0, then low while ACQ is 1; CLR follows.
* The 60 UP pulses run from 400 ns past the last check at 1.5 us.
VUF upf 0 pulse({vdd} 0 400n {edge} {edge} 7.96n {period} 60)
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
XIS ibs 0 lsi_tb_idle_leg

.elseif (search == 1)

XIA iba_leg 0 lsi_tb_idle_leg
XIS ibs 0 lsi_tb_idle_leg
XIF ibf 0 lsi_tb_idle_leg

* threshold: UP pulses of one width, VA started at 0.6 V
VUT upt 0 pulse({vdd} 0 10n {edge} {edge} 1n {period})
RUT upt upt_g 100
XUT upt_g up_t vdd 0 lsi_tb_drive
XT vdd 0 up_t low ibt low low low gear_t gearb_t va_t acq_t lsi
XLT1 gear_t vdd 0 lsi_tb_gate_load
XLT2 gearb_t vdd 0 lsi_tb_gate_load
.ic v(va_t)=0.6

.else

XIT ibt 0 lsi_tb_idle_leg
XIA iba_leg 0 lsi_tb_idle_leg
XIF ibf 0 lsi_tb_idle_leg

* Schmitt window, VA ramped through 1 kOhm
VRS ramp 0 pwl(0 0 2u {vdd} 4u 0)
RRS ramp va_s 1k
XS vdd 0 low low ibs low low low gear_s gearb_s va_s acq_s lsi

.endif

.control
set num_threads=1
option method=trap

* The main run ends at 2 us once GEAR_A has fallen, and otherwise goes on to 4 us,
* so a decay up to the row's limit is still seen. The source breakpoints set the
* step on the edges, and between them a 2 ns limit moves no figure.
let vsup = @vdd[dc]
let half = vsup/2
let period = 20n
stop when time > 2u when v(gear_a) < $&half
tran 0.5n 4u 0 2n
let tend = time[length(time) - 1]
let tlock = tend - 0.2u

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
meas tran ib avg i(VIBA) from=$&tlock to=$&tend
let ib_ua = ib*1e6
echo "ib_lsi_ua = $&ib_ua"
let ilock = 0
meas tran ilock avg i(VDDA) from=$&tlock to=$&tend
let power_uw = -ilock*vsup*1e6
echo "attack_us = $&attack_us"
echo "clamp_v = $&clamp_v"
echo "lock_pulse_ps = $&wlock_ps"
echo "decay_us = $&decay_us"
echo "power_uw = $&power_uw"

* force and clear
* Each level starts at mid-supply, which fails every test below if its
* measure finds nothing.
let g1 = half
let b1 = half
let a1 = half
let g2 = half
let b2 = half
let a2 = half
let g3 = half
let a3 = half
let v4 = half
let g4 = half
let a4 = half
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
if (g1 > 0.9*vsup) & (b1 < 0.1*vsup) & (a1 < 0.1*vsup) & (g2 < 0.1*vsup) & (b2 > 0.9*vsup) & (a2 > 0.9*vsup) & (g3 > 0.9*vsup) & (a3 > 0.9*vsup)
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
set vsup = "$&vsup"
delete all
destroy all

* Schmitt window
alterparam search=2
reset
tran 0.5n 4u 0 2n
let half = $vsup/2
let vh_v = 0
let vl_v = 0
meas tran vh_v find v(va_s) when v(acq_s)=half rise=1
meas tran vl_v find v(va_s) when v(acq_s)=half fall=1
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
destroy all

* threshold search
* Bisection on the source pulse width between 0.1 and 4 ns (0.5 to 20 % duty).
* Each step samples VA just ahead of pulses 5 and 15 and takes the sign of its
* slope. The figure is interpolated between the last steps either side of zero
* slope, using the duty measured at the UP pin. Without a step on one side
* the search end is printed, which fails the row.
alterparam search=1
reset
set width_lo = 0.1e-9
set width_hi = 4e-9
set duty_lo = 0.5
set duty_hi = 20
set slope_lo = 0
set slope_hi = 0
foreach step 1 2 3 4 5 6 7 8
  let width = ($width_lo + $width_hi)/2
  set width = "$&width"
  alter @vut[pulse] = [ $vsup 0 10e-9 40e-12 40e-12 $width 20e-9 ]
  tran 0.5n 0.3u 0 2n
  let half = $vsup/2
  let va_start = 0
  let va_end = 0
  let wup = 0
  meas tran va_start find v(va_t) at=89n
  meas tran va_end find v(va_t) at=289n
  meas tran wup trig v(up_t) val=half rise=5 targ v(up_t) val=half fall=5
  let slope = (va_end - va_start)/0.2
  let duty = 100*wup/20e-9
  if slope gt 0
    set width_hi = $width
    set duty_hi = "$&duty"
    set slope_hi = "$&slope"
  else
    set width_lo = $width
    set duty_lo = "$&duty"
    set slope_lo = "$&slope"
  end
  echo "threshold step $step: duty $&duty %, VA slope $&slope V/us"
  destroy all
end
let threshold_pct = $duty_lo
if $slope_hi eq 0
  let threshold_pct = $duty_hi
end
if ($slope_lo lt 0) & ($slope_hi gt 0)
  let threshold_pct = $duty_lo + ($duty_hi - $duty_lo)*(-$slope_lo)/($slope_hi - $slope_lo)
end
echo "threshold_pct = $&threshold_pct"
.endc

.end
