* robgear pump bench: pump currents, window, wide ratio and leakage, reference spur with the ring's Kvco
.include ../circuits/bias.spice
.include ../circuits/cp_main.spice
.include ../circuits/cp_wide.spice
.include ../circuits/lf.spice
.include ../circuits/vco.spice
.include ../circuits/vco_buf.spice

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

* bias, the unused outputs into their consumers' diodes
xbias vdd 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
XMld_lsi ib_lsi ib_lsi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_dcc ib_dcc ib_dcc 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP and DN pulses at 50 MHz, 200 ps at half swing
* Each driver inverts, so the sources are inverted. Their dc values set the
* static states of the sweeps, and DN's pulse is retimed before the spur run.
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
* cp_wide is enabled between two pulses after the spur window, to catch any
* charge that it puts on VCTRL.
Vgeari geari_src 0 dc {vdd} pulse({vdd} 0 190n 40p 40p 1u 2u)
Rgeari geari_src geari 100
Vgearbi gearbi_src 0 dc 0 pulse(0 {vdd} 190n 40p 40p 1u 2u)
Rgearbi gearbi_src gearbi 100
xdrv_gear vdd 0 geari gear pump_drv
xdrv_gearb vdd 0 gearbi gearb pump_drv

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

* ring for Kvco, on its own control node
Vring vring_src 0 0.45
Rring vring_src vring 1k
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
xvco vdd_vco 0 vring b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
xvco_buf vdd 0 p3 out vco_buf

* the buffer's next stage, two inverter inputs
XMload_p1 load1 out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_n1 load1 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_p2 load2 out vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_n2 load2 out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_out out 0 5f

* start-up kick
* The ring rests at its balanced dc point, so a 100 ps pulse into P1 starts it.
Ikick 0 p1 pulse(0 100u 10p 20p 20p 100p 1)

.ic v(vctrl)=0.6 v(xlf.n1)=0.6
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vsup = "$&vddc"

* the ring search's state, made here in the const plot, which destroy keeps
let vhalf = vddc/2
let band = 0
let trial = 0
let code = 0
let run = 0
let vrun = 0.45
let vlock = 0.6
let f45 = 0
let f75 = 0
let fring = 0
let k = 0
let bit = 0
let vbit = 0
let kvco_v = vector(2)
let kvco_f = vector(2)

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

* back to the narrow gear and the lock pulses
alter vupi dc=$vsup
alter vupbi dc=0
alter vgeari dc=$vsup
alter vgearbi dc=0

* DN pulse for zero net charge at 0.6 V (point 50)
* PFD pulses end together, so the longer DN pulse starts earlier.
let i_up = main_up[50]
let i_dn = main_dn[50]
let t_dn = 200e-12*i_up/i_dn
let pw_dn = t_dn - 40e-12
let td_dn = 5e-9 - (t_dn - 200e-12)
alter @vdni[pulse] = [ $vsup 0 $&td_dn 40p 40p $&pw_dn 20n ]
alter @vdnbi[pulse] = [ 0 $vsup $&td_dn 40p 40p $&pw_dn 20n ]
let dn_pulse_ps = t_dn*1e12
echo "dn_pulse_ps = $&dn_pulse_ps"

* spur run on the filter, from VCTRL = 0.6 V
* Five cycles settle the ripple, the table keeps the next four (100 to 180 ns)
* and GEAR rises at 190 ns, before the pulse at 205 ns.
alter rctl resistance=1e12
tran 0.5n 204n 95n
wrdata pump_ripple.txt v(vctrl)
let q_kick = 0
meas tran q_kick integ i(vwide) from=188n to=204n
let gear_kick_fc = -q_kick*1e15
echo "gear_kick_fc = $&gear_kick_fc"
destroy all

* ring runs: pump pulses stopped, ring powered
alter @vupi[pulse] = [ $vsup $vsup 0 40p 40p 1n 2n ]
alter @vupbi[pulse] = [ 0 0 0 40p 40p 1n 2n ]
alter @vdni[pulse] = [ $vsup $vsup 0 40p 40p 1n 2n ]
alter @vdnbi[pulse] = [ 0 0 0 40p 40p 1n 2n ]
alter @vgeari[pulse] = [ $vsup $vsup 0 40p 40p 1n 2n ]
alter @vgearbi[pulse] = [ 0 0 0 40p 40p 1n 2n ]
alter vdd_vco dc=$vsup

* runs 0-4 search the band as the logic does: the fastest band still at or
* below 1.0 GHz with VCTRL at VHOLD (0.45 V). Runs 5 and 6 take that band at
* 0.45 V (skipped when the search measured it) and 0.75 V, which gives the lock
* point, and runs 7 and 8 sit 50 mV either side of it for Kvco.
while run lt 9
  if run = 5
    if f45 gt 0
      let run = 6
    end
  end
  let vrun = 0.45
  let code = band
  if run lt 5
    let trial = band + 2^(4 - run)
    let code = trial
  end
  if run = 6
    let vrun = 0.75
  end
  if run = 7
    let vrun = vlock - 0.05
  end
  if run = 8
    let vrun = vlock + 0.05
  end
  let k = 0
  while k lt 5
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let vbit = bit*vddc
    alter vb$&k dc = $&vbit
    let k = k + 1
  end
  alter vring dc = $&vrun

  * 9 ns holds five rising edges down to about 0.65 GHz. A slower band fails
  * the measure, which the search takes as slow.
  tran 20p 9n 0 20p
  let t_ring1 = -1
  let t_ring2 = -1
  meas tran t_ring1 when v(out)=$&vhalf rise=2
  meas tran t_ring2 when v(out)=$&vhalf rise=5
  let fring = 0
  if t_ring1 gt 0 & t_ring2 gt t_ring1
    let fring = 3/(t_ring2 - t_ring1)
  end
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
    let vlock = 0.6
    if f75 gt f45 & f45 gt 0
      let vlock = 0.45 + 0.30*(1e9 - f45)/(f75 - f45)
    end
    if vlock lt 0.45
      let vlock = 0.45
    end
    if vlock gt 0.70
      let vlock = 0.70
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
echo "ring_band = $&band"
echo "ring_lock_v = $&vlock"
.endc
.end
