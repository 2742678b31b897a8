* robgear pump bench: pump currents, window, wide ratio and leakage, reference spur at the lock point with the ring's Kvco
.include ../circuits/robgear.spice

.csparam vddc = {vdd}

* supplies
* The ring's supply stays at 0 V until its own runs, so it can not start
* oscillating during the pump runs.
Vdd vdd 0 {vdd}
Vdd_vco vdd_vco 0 0

* switch drivers: one inverter behind the source impedance
.subckt pump_drv VDD VSS IN OUT
XMn OUT IN VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMp OUT IN VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends pump_drv

* clock receivers: two inverters behind the source impedance
.subckt pump_rx VDD VSS IN OUT
XMn1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends pump_rx

* ---- pumps and filter on their own, for the sweeps and the gear kick ----------

* bias, the unused outputs into their consumers' diodes
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
XMld_lsi ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* UP and DN pulses at 50 MHz, 200 ps at half swing
* Each driver inverts, so the sources are inverted. Their dc values set the
* static states of the sweeps.
Vupi upi_src 0 dc {vdd} pulse({vdd} 0 5n 40p 40p 160p 20n)
Rupi upi_src upi 100
Vupbi upbi_src 0 dc 0 pulse(0 {vdd} 5n 40p 40p 160p 20n)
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

* gear, narrow until 190 ns
* cp_wide is enabled between two pulses, to catch any charge that it puts on
* the filter.
Vgeari geari_src 0 dc {vdd} pulse({vdd} 0 190n 40p 40p 1u 2u)
Rgeari geari_src geari 100
Vgearbi gearbi_src 0 dc 0 pulse(0 {vdd} 190n 40p 40p 1u 2u)
Rgearbi gearbi_src gearbi 100
xdrv_gear vdd 0 geari gear pump_drv
xdrv_gearb vdd 0 gearbi gearb pump_drv

Vhold hold 0 0

* the filter node, each pump behind its own 0 V meter
* The 1 mOhm link holds the node in the sweeps and is opened for the gear run.
Vctl vctl_src 0 0.6
Rctl vctl_src vpump 1m
Vmain vpump vpump_main 0
Vwide vpump vpump_wide 0
xcp_main vdd 0 up upb dn dnb ib_cp vpump_main cp_main
xcp_wide vdd 0 up upb dn dnb ib_cp gear gearb vpump_wide cp_wide
xlf vdd 0 vpump gear gearb hold vhold lf

* ---- the loop core with the ring on VCTRL, for the lock point and the spur ----

* REF and FB, 100 ps edges behind 50 ohm, flat until the spur run
Vref ref_src 0 pulse(0 0 1 100p 100p 9.9n 20n)
Rref ref_src ref_in 50
Vfb fb_src 0 pulse(0 0 1 100p 100p 1.9n 20n)
Rfb fb_src fb_in 50
xrx_ref vdd 0 ref_in ref pump_rx
xrx_fb vdd 0 fb_in fb pump_rx

* logic inputs behind 1 kOhm and 20 fF
* HOLD and CLR are asserted until the ring runs, so that the core rests at VHOLD.
Vhold_core hold_core_src 0 {vdd}
Rhold_core hold_core_src hold_core 1k
Cw_hold_core hold_core 0 20f
Vclr clr_src 0 {vdd}
Rclr clr_src clr 1k
Cw_clr clr 0 20f
Vfrc frc_src 0 0
Rfrc frc_src frc 1k
Cw_frc frc 0 20f
Vfrcv frcv_src 0 0
Rfrcv frcv_src frcv 1k
Cw_frcv frcv 0 20f

xcore vdd 0 ref fb hold_core clr frc frcv vctrl gear_core gearb_core acq va lo hi
+ ib_ring ib_corr robgear_core

* the corrector's bias output into a diode
XMld_corr ib_corr ib_corr 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VCTRL from a source through a link: 1 Ohm for the ring's own points, 1 kOhm
* while the spur run balances, open otherwise
Vforce vforce 0 0.6
Rforce vforce vctrl 1e12

* ring and its buffer
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0
Rb0 b0_src b0 100
Rb1 b1_src b1 100
Rb2 b2_src b2 100
Rb3 b3_src b3 100
Rb4 b4_src b4 100
xvco vdd_vco 0 vctrl b0 b1 b2 b3 b4 ib_ring p1 p2 p3 vco
xvco_buf vdd 0 p3 out vco_buf

* the buffer's next stage, two inverter inputs
XMload_p1 load1 out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_n1 load1 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_p2 load2 out vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_n2 load2 out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_out out 0 5f

* start-up kick
* The ring rests at its balanced dc point, so a 100 ps pulse into P1 starts it.
* Its first periods are then within 0.1 % of the settled ones; started from a
* rail by .ic they run 1 % fast. The guess at the balanced point saves most of
* the source stepping that the ring runs' operating points needed at tt.
Ikick 0 p1 pulse(0 100u 10p 20p 20p 100p 1)
.nodeset v(p1)={vdd/2} v(p2)={vdd/2} v(p3)={vdd/2}

* Left to itself the operating point may set a PFD flip-flop as if its clock had
* just risen, or find no solution at all, so both start cleared and waiting for
* their next edge.
.ic v(vpump)=0.6 v(xlf.n1)=0.6
+ v(xcore.xpfd.qup)=0 v(xcore.xpfd.xfref.qb)={vdd} v(xcore.xpfd.qdn)=0 v(xcore.xpfd.xffb.qb)={vdd}
+ v(xcore.xpfd.xfref.n1)=0 v(xcore.xpfd.xfref.n2)={vdd} v(xcore.xpfd.xfref.n3)=0 v(xcore.xpfd.xfref.n4)={vdd}
+ v(xcore.xpfd.xffb.n1)=0 v(xcore.xpfd.xffb.n2)={vdd} v(xcore.xpfd.xffb.n3)=0 v(xcore.xpfd.xffb.n4)={vdd}
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vsup = "$&vddc"

* the ring search's and the spur run's state, made here in the const plot,
* which destroy keeps
let vhalf = vddc/2
let band = 0
let trial = 0
let code = 0
let run = 0
let vrun = 0.45
let vhold_v = 0.45
let vlock = 0.6
let vstart = 0.6
let f45 = 0
let f75 = 0
let fring = 0
let k = 0
let bit = 0
let vbit = 0
let kvco_v = vector(2)
let kvco_f = vector(2)
let i_pump = 0
let period = 20n
let tref = 2n
let reach = 7n
let i_leak = 0
let offset = 0
let wanted = 0
let last_offset = 0
let last_charge = 0
let charge = 0
let slope = 0
let event = 1
let wa = 0
let wb = 0
let wstop = 0
let tfb = 0
let topen = 0
let tend = 0
let tstop = 0

* sweeps, narrow gear: UP on, then DN on
alter vupi dc=0
alter vupbi dc=$vsup
dc vctl 0.1 1.1 0.01
let iup = -i(vmain)
let ileak = -i(vwide)
alter vupi dc=$vsup
alter vupbi dc=0
alter vdni dc=0
alter vdnbi dc=$vsup
dc vctl 0.1 1.1 0.01
let idn = i(vmain)
let ileak = -i(vwide)

* sweeps, wide gear: DN on, then UP on
alter vgeari dc=0
alter vgearbi dc=$vsup
dc vctl 0.1 1.1 0.01
let iwdn = i(vwide)
alter vdni dc=$vsup
alter vdnbi dc=0
alter vupi dc=0
alter vupbi dc=$vsup
dc vctl 0.1 1.1 0.01
let iwup = -i(vwide)

* one table, currents in A, each positive in its own direction
let main_up = dc1.iup
let main_dn = dc2.idn
let wide_up = iwup
let wide_dn = dc3.iwdn
let leak_up = dc1.ileak
let leak_dn = dc2.ileak
wrdata pump_sweep.txt main_up main_dn wide_up wide_dn leak_up leak_dn

* the main pump at 0.5 V (point 40), for the first balancing step
let i_pump = (main_up[40] + main_dn[40])/2

* back to the narrow gear and the pulses
alter vupi dc=$vsup
alter vupbi dc=0
alter vgeari dc=$vsup
alter vgearbi dc=0

* gear kick: cp_wide enabled at 190 ns, between two pulses
alter rctl resistance=1e12
tran 0.5n 204n 95n
let kick_sum = integ(i(vwide))
let kick_start = 0
let kick_end = 0
meas tran kick_start find kick_sum at=188n
meas tran kick_end find kick_sum at=204n
let gear_kick_fc = -(kick_end - kick_start)*1e15
echo "gear_kick_fc = $&gear_kick_fc"
let vhold_v = v(xcore.vhold)[0]
destroy all

* ring runs: pump pulses stopped, ring powered
alter rctl resistance=1m
alter @vupi[pulse] = [ $vsup $vsup 0 40p 40p 1n 2n ]
alter @vupbi[pulse] = [ 0 0 0 40p 40p 1n 2n ]
alter @vdni[pulse] = [ $vsup $vsup 0 40p 40p 1n 2n ]
alter @vdnbi[pulse] = [ 0 0 0 40p 40p 1n 2n ]
alter @vgeari[pulse] = [ $vsup $vsup 0 40p 40p 1n 2n ]
alter @vgearbi[pulse] = [ 0 0 0 40p 40p 1n 2n ]
alter vdd_vco dc=$vsup

* Runs 0-4 search the band as the logic does: the fastest band still at or
* below 1.0 GHz with VCTRL at the bias block's VHOLD. Runs 5 and 6 take that
* band at VHOLD (skipped when the search measured it) and at 0.75 V, which
* brackets the lock point, and runs 7 and 8 sit 50 mV either side of it for Kvco
* and a closer lock point between them. Every point holds VCTRL through the
* 1 Ohm link, at VHOLD as the core's bias block gave it in the gear run.
alter vhold_core dc=0
alter rforce resistance=1
while run lt 9
  if run = 5
    if f45 gt 0
      let run = 6
    end
  end
  let vrun = vhold_v
  let code = band
  if run lt 5
    let trial = band + 2^(4 - run)
    let code = trial
  end
  if run = 6
    let vrun = 0.75
  end
  if run = 7
    let vrun = vstart - 0.05
  end
  if run = 8
    let vrun = vstart + 0.05
  end
  let k = 0
  while k lt 5
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let vbit = bit*vddc
    alter vb$&k dc = $&vbit
    let k = k + 1
  end
  alter vforce dc = $&vrun

  * 6 ns holds five rising edges down to about 0.77 GHz. A slower band fails
  * the measure, which the search takes as slow.
  tran 20p 6n 0 20p
  let t_ring1 = -1
  let t_ring2 = -1
  meas tran t_ring1 when v(out)=$&vhalf rise=2
  meas tran t_ring2 when v(out)=$&vhalf rise=5
  let fring = 0
  if t_ring1 gt 0 & t_ring2 gt t_ring1
    let fring = 3/(t_ring2 - t_ring1)
  end
  let vrun = mean(v(vctrl))
  destroy all
  echo "ring run $&run band $&code vctrl $&vrun f $&fring"

  if run lt 5
    if fring le 1e9
      let band = trial
      let f45 = fring
    end
  end
  if run = 5
    let f45 = fring
  end
  if run = 6
    let f75 = fring
    let vstart = 0.6
    if f75 gt f45 & f45 gt 0
      let vstart = vhold_v + (0.75 - vhold_v)*(1e9 - f45)/(f75 - f45)
    end
    if vstart lt vhold_v
      let vstart = vhold_v
    end
    if vstart gt 0.70
      let vstart = 0.70
    end
  end
  if run gt 6
    let kvco_v[run - 7] = vrun
    let kvco_f[run - 7] = fring
  end
  let run = run + 1
end

* the two Kvco points, VCTRL in V and f in Hz (0 where the ring did not run)
let va = kvco_v[0]
let vb = kvco_v[1]
let fa = kvco_f[0]
let fb = kvco_f[1]
echo "# vctrl_v f_hz" > pump_kvco.txt
echo "$&va $&fa" >> pump_kvco.txt
echo "$&vb $&fb" >> pump_kvco.txt
let vlock = vstart
if fb gt fa & fa gt 0
  let vlock = va + (vb - va)*(1e9 - fa)/(fb - fa)
end
echo "ring_band = $&band"
echo "vhold_v = $&vhold_v"
echo "ring_lock_v = $&vlock"

* spur run at the lock point, the loop's own blocks on VCTRL
* A 1 kOhm link holds VCTRL through the balancing events, so that each event's
* net charge is the link current over whole ring periods, which cancels the
* ring's own kicks, and no filter state builds up. The first event only wakes
* the PFD. A secant on that charge retimes FB, then the link opens halfway
* between pulses, where the balanced ripple crosses its mean, and two whole
* cycles run free.
alter vforce dc = $&vlock
alter rforce resistance=1k
alter @vref[pulse] = [ 0 $vsup $&tref 100p 100p 9.9n $&period ]
alter @vfb[pulse] = [ 0 $vsup $&tref 100p 100p 1.9n $&period ]
let tstop = tref + 6*period
stop when time > 0.5n
tran 2p $&tstop 0 30p
alter vclr dc=0
delete all
let i_leak = -i(vforce)[0]
echo "balance leak $&i_leak A, pump $&i_pump A"

* FB is only moved 9.2 ns after a REF edge, when its 2 ns pulse is low before
* and after the move for any offset within the reach of 7 ns. Its delay counts
* from the second REF edge, so that it stays positive.
let wstop = tref + 9.2n
stop when time > $&wstop
resume
delete all
let wanted = i_leak*period/i_pump
let offset = wanted
if offset gt reach
  let offset = reach
end
if offset lt -reach
  let offset = -reach
end
let tfb = tref + period + offset
alter @vfb[pulse] = [ 0 $vsup $&tfb 100p 100p 1.9n $&period ]

while event le 2
  let wb = tref + event*period + 8n
  let wa = wb - period
  let wstop = wb + 1.2n
  stop when time > $&wstop
  resume
  delete all
  let t_start = wa
  let t_end = wb
  meas tran t_start when v(out)=$&vhalf rise=1 td=$&wa
  meas tran t_end when v(out)=$&vhalf rise=1 td=$&wb
  let q_sum = integ(i(vforce))
  let q_start = 0
  let q_end = 0
  meas tran q_start find q_sum at=$&t_start
  meas tran q_end find q_sum at=$&t_end
  let charge = q_end - q_start - i_leak*(period - (t_end - t_start))
  echo "balance event $&event offset $&offset s charge $&charge C"
  let slope = i_pump
  if event gt 1 & abs(offset - last_offset) gt 2p
    let slope = (charge - last_charge)/(offset - last_offset)
    if slope lt 0.3*i_pump | slope gt 3*i_pump
      let slope = i_pump
    end
  end
  let last_offset = offset
  let last_charge = charge
  let wanted = offset - charge/slope
  let offset = wanted
  if offset gt reach
    let offset = reach
  end
  if offset lt -reach
    let offset = -reach
  end
  let tfb = tref + period + offset
  alter @vfb[pulse] = [ 0 $vsup $&tfb 100p 100p 1.9n $&period ]
  let event = event + 1
end

* free run over two whole cycles
let topen = tref + 2*period + 10n + offset/2
if topen lt wstop + 0.1n
  let topen = wstop + 0.1n
end
stop when time > $&topen
resume
delete all
alter rforce resistance=1e12
let tend = topen + 2*period + 0.1n
stop when time > $&tend
resume
delete all
echo "# start_s offset_s wanted_s" > pump_balance.txt
echo "$&topen $&offset $&wanted" >> pump_balance.txt
wrdata pump_ripple.txt v(vctrl) v(xcore.xlf.n1) v(gear_core)
.endc
.end
