* pfd testbench

.include ../circuits/pfd.spice

.param tref=20n tfb=20n dfb=0 thold=0.5n tedge=40p tfirst=2n

* supplies, the pfd on its own source for power
Vpfd vpfd 0 {vdd}
Vbench vbench 0 {vdd}

* clock and HOLD drivers, each a pulse behind a transistor inverter
.subckt bench_driver a y vdd
XMp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn y a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_driver

Vref refin 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
Vfb fbin 0 pulse({vdd} 0 {tfirst+dfb} {tedge} {tedge} {tfb/2-tedge} {tfb})
* HOLD is high for the first thold of every run, so the flip-flops start cleared
Vhold holdin 0 pulse(0 {vdd} {thold} {tedge} {tedge} 1 2)
Xdref refin ref vbench bench_driver
Xdfb fbin fb vbench bench_driver
Xdhold holdin hold vbench bench_driver

Xdut vpfd 0 ref fb hold up upb dn dnb pfd

* next stage: the switch gates of cp_main and cp_wide and the lsi inputs, plus wire
.subckt bench_gate g rail wp=1u wn=1u
XMp rail g rail rail sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMn 0 g 0 0 sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends bench_gate
Xlup up vbench bench_gate wp=5u wn=1.5u
Xlupb upb vbench bench_gate wp=3u wn=1u
Xldn dn vbench bench_gate wp=4u wn=2u
Xldnb dnb vbench bench_gate wp=2u wn=1.5u
Cw_up up 0 6f
Cw_upb upb 0 4f
Cw_dn dn 0 6f
Cw_dnb dnb 0 4f

.option method=trap

.control
set num_threads=1

* zero phase error, third reference edge
tran 2p 45n 0 20p
let half = v(vpfd)[0]/2
let lo = 0.2*half
let hi = 1.8*half
let upr = -1
let upf = -1
let dnr = -1
let dnf = -1
let upbr = -1
let upbf = -1
let dnbr = -1
let dnbf = -1
let ivdd = 1
meas tran upr when v(up)=$&half rise=3
meas tran upf when v(up)=$&half fall=3
meas tran dnr when v(dn)=$&half rise=3
meas tran dnf when v(dn)=$&half fall=3
meas tran upbf when v(upb)=$&half fall=3
meas tran upbr when v(upb)=$&half rise=3
meas tran dnbf when v(dnb)=$&half fall=3
meas tran dnbr when v(dnb)=$&half rise=3
meas tran ivdd avg i(vpfd) from=1.9n to=41.9n
if upr > 0 & upf > 0 & dnr > 0 & dnf > 0 & upbr > 0 & upbf > 0 & dnbr > 0 & dnbf > 0
  let up_pulse = (upf - upr)/1e-12
  let dn_pulse = (dnf - dnr)/1e-12
  let pulse_match = abs((upf - upr) - (dnf - dnr))/1e-12
  let skew = abs(upr - upbf)
  let skew = max(skew, abs(upf - upbr))
  let skew = max(skew, abs(dnr - dnbf))
  let skew = max(skew, abs(dnf - dnbr))/1e-12
* UP and DN go out under one name, so the row holds the narrower of the two to
* its lower bound and the wider to its upper bound
  echo "min_pulse_ps = $&up_pulse"
  echo "min_pulse_ps = $&dn_pulse"
  echo "pulse_match_ps = $&pulse_match"
  echo "skew_ps = $&skew"
end
if ivdd < 0
  let power = -ivdd*2*half/1e-6
  echo "power_uw = $&power"
end

* output edges, 10 to 90 percent, worst of the four outputs
let edge = 0
let edges_found = 0
foreach out up upb dn dnb
  let rising = -1
  let falling = -1
  meas tran rising trig v($out) val=$&lo rise=3 targ v($out) val=$&hi rise=3
  meas tran falling trig v($out) val=$&hi fall=3 targ v($out) val=$&lo fall=3
  if rising > 0 & falling > 0
    let edge = max(edge, max(rising, falling))
    let edges_found = edges_found + 1
  end
end
if edges_found = 4
  let edge_ps = edge/1e-12
  echo "edge_ps = $&edge_ps"
end

* gain: UP minus DN over the FB delay, large and small, both signs
foreach offset 300p -300p 20p -20p
  alterparam dfb=$offset
  reset
  tran 2p 45n 0 20p
  let half = v(vpfd)[0]/2
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  meas tran upr when v(up)=$&half rise=3
  meas tran upf when v(up)=$&half fall=3
  meas tran dnr when v(dn)=$&half rise=3
  meas tran dnf when v(dn)=$&half fall=3
  if upr > 0 & upf > 0 & dnr > 0 & dnf > 0
    let gain = ((upf - upr) - (dnf - dnr))/$offset
    echo "gain = $&gain"
  end
end

* REF 10 percent fast: UP pulses grow edge by edge
alterparam dfb=0
alterparam tref=18.1818n
reset
tran 2p 104n 0 20p
let half = v(vpfd)[0]/2
let upr2 = -1
let upf2 = -1
let upr5 = -1
let upf5 = -1
let dn_duty = -1
meas tran upr2 when v(up)=$&half rise=2
meas tran upf2 when v(up)=$&half fall=2
meas tran upr5 when v(up)=$&half rise=5
meas tran upf5 when v(up)=$&half fall=5
meas tran dn_duty avg v(dn) from=2n to=102n
if upr2 > 0 & upf2 > 0 & upr5 > 0 & upf5 > 0 & dn_duty >= 0
  let up2 = (upf2 - upr2)/1e-12
  let up5 = (upf5 - upr5)/1e-12
  let dn_duty_pct = 100*dn_duty/(2*half)
  echo "freq_up_edge2_ps = $&up2"
  echo "freq_up_edge5_ps = $&up5"
  echo "freq_dn_duty_pct = $&dn_duty_pct"
end

* HOLD for three cycles with REF 10 percent fast, released between edges
alterparam thold=66n
reset
tran 2p 84n 0 20p
let hold_up = -1
let hold_dn = -1
let release_up = -1
let release_dn = -1
meas tran hold_up max v(up) from=3n to=65.5n
meas tran hold_dn max v(dn) from=3n to=65.5n
meas tran release_up max v(up) from=66n to=74n
meas tran release_dn max v(dn) from=66n to=74n
if hold_up >= 0 & hold_dn >= 0
  let hold_max = max(hold_up, hold_dn)
  echo "hold_max_v = $&hold_max"
end
if release_up >= 0 & release_dn >= 0
  let release_max = max(release_up, release_dn)
  echo "release_max_v = $&release_max"
end

* 250 MHz, FB 300 ps late
alterparam tref=4n
alterparam tfb=4n
alterparam dfb=300p
alterparam thold=0.5n
reset
tran 2p 16n 0 10p
let half = v(vpfd)[0]/2
let upr = -1
let upf = -1
let dnr = -1
let dnf = -1
meas tran upr when v(up)=$&half rise=4
meas tran upf when v(up)=$&half fall=4
meas tran dnr when v(dn)=$&half rise=4
meas tran dnf when v(dn)=$&half fall=4
if upr > 0 & upf > 0 & dnr > 0 & dnf > 0
  let gain250 = ((upf - upr) - (dnf - dnr))/1e-12
  echo "gain_250mhz_ps = $&gain250"
end
.endc

.end
