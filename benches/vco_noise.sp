* robgear vco_noise bench: ring ISF from charge kicks, device noise at the cycle's bias points

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/vco_buf.spice

.options method=trap
.csparam vddc = {vdd}

* supplies, each ring on its own source
Vdd VDD 0 {vdd}
Vdd_r VDD_R 0 {vdd}
Vdd_k1 VDD_K1 0 {vdd}
Vdd_k2 VDD_K2 0 {vdd}

* a bias block for each ring
* A shared bias core couples the rings, and the kicked ring then pulls the
* reference by about 0.03 ps a cycle for 50 ps of phase between them.
Xbias_r VDD 0 ibcp_r iblsi_r ib_r ibdcc_r ibwin_r vhold_r vwlo_r vwhi_r bias
Xbias_k1 VDD 0 ibcp_k1 iblsi_k1 ib_k1 ibdcc_k1 ibwin_k1 vhold_k1 vwlo_k1 vwhi_k1 bias
Xbias_k2 VDD 0 ibcp_k2 iblsi_k2 ib_k2 ibdcc_k2 ibwin_k2 vhold_k2 vwlo_k2 vwhi_k2 bias
Rcp_r ibcp_r 0 50k noisy=0
Rlsi_r iblsi_r 0 50k noisy=0
Rdcc_r ibdcc_r 0 50k noisy=0
Rwin_r ibwin_r 0 50k noisy=0
Rcp_k1 ibcp_k1 0 50k noisy=0
Rlsi_k1 iblsi_k1 0 50k noisy=0
Rdcc_k1 ibdcc_k1 0 50k noisy=0
Rwin_k1 ibwin_k1 0 50k noisy=0
Rcp_k2 ibcp_k2 0 50k noisy=0
Rlsi_k2 iblsi_k2 0 50k noisy=0
Rdcc_k2 ibdcc_k2 0 50k noisy=0
Rwin_k2 ibwin_k2 0 50k noisy=0

* VCTRL as the loop filter leaves it: 1k source and C2
Vctrl_r vc_r 0 0.45 ac 1
Vctrl_k1 vc_k1 0 0.45
Vctrl_k2 vc_k2 0 0.45
Rctrl_r vc_r vctrl_r 1k noisy=0
Rctrl_k1 vc_k1 vctrl_k1 1k noisy=0
Rctrl_k2 vc_k2 vctrl_k2 1k noisy=0
Cctrl_r vctrl_r 0 0.95p
Cctrl_k1 vctrl_k1 0 0.95p
Cctrl_k2 vctrl_k2 0 0.95p

* band code, a source for each ring so the search can try three bands at once
Vband_r_0 bs0_r 0 0
Vband_r_1 bs1_r 0 0
Vband_r_2 bs2_r 0 0
Vband_r_3 bs3_r 0 0
Vband_r_4 bs4_r 0 0
Vband_k1_0 bs0_k1 0 0
Vband_k1_1 bs1_k1 0 0
Vband_k1_2 bs2_k1 0 0
Vband_k1_3 bs3_k1 0 0
Vband_k1_4 bs4_k1 0 0
Vband_k2_0 bs0_k2 0 0
Vband_k2_1 bs1_k2 0 0
Vband_k2_2 bs2_k2 0 0
Vband_k2_3 bs3_k2 0 0
Vband_k2_4 bs4_k2 0 0
Rb0_r bs0_r b0_r 100 noisy=0
Rb1_r bs1_r b1_r 100 noisy=0
Rb2_r bs2_r b2_r 100 noisy=0
Rb3_r bs3_r b3_r 100 noisy=0
Rb4_r bs4_r b4_r 100 noisy=0
Rb0_k1 bs0_k1 b0_k1 100 noisy=0
Rb1_k1 bs1_k1 b1_k1 100 noisy=0
Rb2_k1 bs2_k1 b2_k1 100 noisy=0
Rb3_k1 bs3_k1 b3_k1 100 noisy=0
Rb4_k1 bs4_k1 b4_k1 100 noisy=0
Rb0_k2 bs0_k2 b0_k2 100 noisy=0
Rb1_k2 bs1_k2 b1_k2 100 noisy=0
Rb2_k2 bs2_k2 b2_k2 100 noisy=0
Rb3_k2 bs3_k2 b3_k2 100 noisy=0
Rb4_k2 bs4_k2 b4_k2 100 noisy=0

* rings: xring is the reference, xkick1 and xkick2 take the kicks
Xring VDD_R 0 vctrl_r b0_r b1_r b2_r b3_r b4_r ib_r p1_r p2_r p3_r vco
Xkick1 VDD_K1 0 vctrl_k1 b0_k1 b1_k1 b2_k1 b3_k1 b4_k1 ib_k1 p1_k1 p2_k1 p3_k1 vco
Xkick2 VDD_K2 0 vctrl_k2 b0_k2 b1_k2 b2_k2 b3_k2 b4_k2 ib_k2 p1_k2 p2_k2 p3_k2 vco

* buffers and their next stage, two inverter inputs
Xbuf_r VDD 0 p3_r out_r vco_buf
XMl1_r l1_r out_r 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2_r l1_r out_r VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl3_r l2_r out_r 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4_r l2_r out_r VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_out_r out_r 0 5f
Xbuf_k1 VDD 0 p3_k1 out_k1 vco_buf
XMl1_k1 l1_k1 out_k1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2_k1 l1_k1 out_k1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl3_k1 l2_k1 out_k1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4_k1 l2_k1 out_k1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_out_k1 out_k1 0 5f
Xbuf_k2 VDD 0 p3_k2 out_k2 vco_buf
XMl1_k2 l1_k2 out_k2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2_k2 l1_k2 out_k2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl3_k2 l2_k2 out_k2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4_k2 l2_k2 out_k2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_out_k2 out_k2 0 5f

* start-up pulse, the same into every ring
Istart_r 0 p1_r pulse(0 100u 10p 20p 20p 100p 1)
Istart_k1 0 p1_k1 pulse(0 100u 10p 20p 20p 100p 1)
Istart_k2 0 p1_k2 pulse(0 100u 10p 20p 20p 100p 1)

* charge kicks into P1, set once the period is known
Ikick1 0 km1 pulse(0 0 1n 2p 2p 2p 3n)
Ikick2 0 km2 pulse(0 0 1n 2p 2p 2p 3n)
Vkm1 km1 p1_k1 0
Vkm2 km2 p1_k2 0

* NSUM steps for df/dV(NSUM)
Idv1 0 xkick1.nsum 0
Idv2 0 xkick2.nsum 0

* node holders for .noise
* In transient these resistors are 1 TOhm and the ring runs free. For .noise
* they drop to 1 mOhm, so the nodes sit at one phase of the cycle and the
* H sources read the devices' noise current into each node.
Vh1 h1 0 0 ac 0
Vh2 h2 0 0
Vh3 h3 0 0
Vhn hn 0 0
Rh1 p1_r h1 1e12 noisy=0
Rh2 p2_r h2 1e12 noisy=0
Rh3 p3_r h3 1e12 noisy=0
Rhn xring.nsum hn 1e12 noisy=0
Hs1 s1 0 Vh1 1
Hs2 s2 0 Vh2 1
Hs3 s3 0 Vh3 1


.control
set num_threads=1
option noinit
set filetype=binary

* bench settings
let target = 1e9
let nkick = 32
let spacing = 2
let steps = 100
let nphase = 24
let kick_share = 0.003

* made here, in the const plot, so that destroying each run's plot keeps them
let vhalf = vddc/2
let band = 0
let cand_r = 0
let cand_k1 = 0
let cand_k2 = 0
let f_r = 0
let f_k1 = 0
let f_k2 = 0
let fpoint = vector(3)
let vpoint = vector(3)
let vctrl = 0
let vprev = 0
let fprev = 0
let period = 0
let ring_current = 0
let vnsum_k1 = 0
let vnsum_k2 = 0
let istep = 0
let rnsum = 0
let vn0 = 0
let vn1 = 0
let dfdv = 0
let nfail = 0
let tstart = 0
let kick_period = 0
let tstop = 0
let tstep = 0
let edge = 0
let amp1 = 0
let amp2 = 0
let hold1 = vector(nphase)
let hold2 = vector(nphase)
let hold3 = vector(nphase)
let holdn = vector(nphase)
let tphase = vector(nphase)
let cnode = vector(nphase)
let vnsum_hold = 0
let half = nphase/2

* band search: the fastest band still slow at VHOLD, two bits a run
alter vctrl_r dc = 0.45
alter vctrl_k1 dc = 0.45
alter vctrl_k2 dc = 0.45
let bit = 4
while bit ge 0
  let cand_r = band + 2^bit
  let cand_k1 = cand_r
  let cand_k2 = cand_r
  if bit ge 1
    let cand_k1 = band + 2^(bit - 1)
    let cand_k2 = cand_r + 2^(bit - 1)
  end
  let k = 0
  while k lt 5
    let level = vddc*(floor(cand_r/2^k) - 2*floor(cand_r/2^(k + 1)))
    alter vband_r_$&k dc = $&level
    let level = vddc*(floor(cand_k1/2^k) - 2*floor(cand_k1/2^(k + 1)))
    alter vband_k1_$&k dc = $&level
    let level = vddc*(floor(cand_k2/2^k) - 2*floor(cand_k2/2^(k + 1)))
    alter vband_k2_$&k dc = $&level
    let k = k + 1
  end
  tran 20p 10n 0 20p
  let f_r = 0
  let f_k1 = 0
  let f_k2 = 0
  let tsa = -1
  let tsb = -1
  meas tran tsa when v(p1_r)=$&vhalf rise=3
  meas tran tsb when v(p1_r)=$&vhalf rise=6
  if tsa gt 0 & tsb gt tsa
    let f_r = 3/(tsb - tsa)
  end
  let tsa = -1
  let tsb = -1
  meas tran tsa when v(p1_k1)=$&vhalf rise=3
  meas tran tsb when v(p1_k1)=$&vhalf rise=6
  if tsa gt 0 & tsb gt tsa
    let f_k1 = 3/(tsb - tsa)
  end
  let tsa = -1
  let tsb = -1
  meas tran tsa when v(p1_k2)=$&vhalf rise=3
  meas tran tsb when v(p1_k2)=$&vhalf rise=6
  if tsa gt 0 & tsb gt tsa
    let f_k2 = 3/(tsb - tsa)
  end
  destroy all
  echo "search: band $&cand_k1 $&f_k1 Hz, band $&cand_r $&f_r Hz, band $&cand_k2 $&f_k2 Hz"

  * a ring that did not run counts as slow, as in the logic's search
  if f_k1 lt target
    let band = cand_k1
  end
  if f_r lt target
    let band = cand_r
  end
  if f_k2 lt target
    let band = cand_k2
  end
  let bit = bit - 2
end

* the kept band in every ring
let k = 0
while k lt 5
  let level = vddc*(floor(band/2^k) - 2*floor(band/2^(k + 1)))
  alter vband_r_$&k dc = $&level
  alter vband_k1_$&k dc = $&level
  alter vband_k2_$&k dc = $&level
  let k = k + 1
end

* tuning at VHOLD, the window centre and the window top
let vpoint[0] = 0.45
let vpoint[1] = 0.60
let vpoint[2] = 0.75
alter vctrl_r dc = 0.45
alter vctrl_k1 dc = 0.60
alter vctrl_k2 dc = 0.75
tran 20p 10n 0 20p
let fpoint[0] = 0
let fpoint[1] = 0
let fpoint[2] = 0
let ta = -1
let tb = -1
meas tran ta when v(p1_r)=$&vhalf rise=3
meas tran tb when v(p1_r)=$&vhalf rise=6
if ta gt 0 & tb gt ta
  let fpoint[0] = 3/(tb - ta)
end
let ta = -1
let tb = -1
meas tran ta when v(p1_k1)=$&vhalf rise=3
meas tran tb when v(p1_k1)=$&vhalf rise=6
if ta gt 0 & tb gt ta
  let fpoint[1] = 3/(tb - ta)
end
let ta = -1
let tb = -1
meas tran ta when v(p1_k2)=$&vhalf rise=3
meas tran tb when v(p1_k2)=$&vhalf rise=6
if ta gt 0 & tb gt ta
  let fpoint[2] = 3/(tb - ta)
end
destroy all
echo "band $&band: $&fpoint Hz at $&vpoint V"
if fpoint[0] = 0 | fpoint[1] le fpoint[0] | fpoint[2] le fpoint[1]
  let nfail = nfail + 1
  echo "vco_noise: the kept band does not tune up over the window"
end

* first guess from the segment that brackets the target, or the nearest one
if nfail = 0
  let j = 0
  if target gt fpoint[1]
    let j = 1
  end
  let vctrl = vpoint[j] + (target - fpoint[j])*(vpoint[j + 1] - vpoint[j])/(fpoint[j + 1] - fpoint[j])
  let vprev = vpoint[j + 1]
  let fprev = fpoint[j + 1]
end

* NSUM's small-signal resistance sizes its current step to about 10 mV
* A renamed net would leave xkick1.nsum a new floating node, which shows
* here as a resistance of about 1/gmin.
op
let vn0 = v(xkick1.nsum)
alter idv1 dc = 1u
op
let vn1 = v(xkick1.nsum)
let rnsum = (vn1 - vn0)/1e-6
destroy all
if rnsum le 1 | rnsum gt 1e6
  let nfail = nfail + 1
  echo "vco_noise: NSUM of subckt vco not found (resistance $&rnsum ohm)"
  let rnsum = 1e3
end
let istep = 0.01/rnsum
alter idv1 dc = $&istep
alter idv2 dc = -$&istep

* lock point: the reference ring at VCTRL, the others stepped on NSUM
let iteration = 0
let done = 0
if nfail gt 0
  let done = 3
end
while done = 0
  if vctrl lt 0.2
    let vctrl = 0.2
  end
  if vctrl gt vddc - 0.05
    let vctrl = vddc - 0.05
  end
  alter vctrl_r dc = $&vctrl
  alter vctrl_k1 dc = $&vctrl
  alter vctrl_k2 dc = $&vctrl
  tran 10p 14n 0 10p
  let f_r = 0
  let f_k1 = 0
  let f_k2 = 0
  let ta = -1
  let tb = -1
  meas tran ta when v(p1_r)=$&vhalf rise=4
  meas tran tb when v(p1_r)=$&vhalf rise=12
  if ta gt 0 & tb gt ta
    let f_r = 8/(tb - ta)
    let ivco = 1
    meas tran ivco avg i(vdd_r) from=$&ta to=$&tb
    let ring_current = -ivco
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p1_k1)=$&vhalf rise=4
  meas tran tb when v(p1_k1)=$&vhalf rise=12
  if ta gt 0 & tb gt ta
    let f_k1 = 8/(tb - ta)
    let vn1 = -10
    meas tran vn1 avg v(xkick1.nsum) from=$&ta to=$&tb
    let vnsum_k1 = vn1
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(p1_k2)=$&vhalf rise=4
  meas tran tb when v(p1_k2)=$&vhalf rise=12
  if ta gt 0 & tb gt ta
    let f_k2 = 8/(tb - ta)
    let vn2 = -10
    meas tran vn2 avg v(xkick2.nsum) from=$&ta to=$&tb
    let vnsum_k2 = vn2
  end
  destroy all
  echo "lock: VCTRL $&vctrl V, $&f_r Hz"
  let iteration = iteration + 1
  if f_r = 0 | f_k1 = 0 | f_k2 = 0 | ring_current le 0 | vnsum_k1 lt -5 | vnsum_k2 lt -5
    let done = 2
  else
    if abs(f_r - target) lt 1e-3*target
      let done = 1
    end
  end
  if done = 0 & iteration ge 4
    let done = 2
  end
  if done = 0
    let vnext = vctrl + (target - f_r)*(vctrl - vprev)/(f_r - fprev)
    let vprev = vctrl
    let fprev = f_r
    let vctrl = vnext
  end
end
if done = 2
  let nfail = nfail + 1
  echo "vco_noise: no VCTRL gives the target in band $&band"
end
if nfail = 0
  let period = 1/f_r
  let dfdv = (f_k1 - f_k2)/(vnsum_k1 - vnsum_k2)
end
alter idv1 dc = 0
alter idv2 dc = 0

echo "band $&band" > vco_noise_lock.txt
echo "vctrl $&vctrl" >> vco_noise_lock.txt
echo "f_lock $&f_r" >> vco_noise_lock.txt
echo "ring_current $&ring_current" >> vco_noise_lock.txt
echo "dfdv_nsum $&dfdv" >> vco_noise_lock.txt
echo "nsum_step $&istep" >> vco_noise_lock.txt
echo "vhalf $&vhalf" >> vco_noise_lock.txt

* kicks: 2 + 1/32 cycles apart, 0.3 and 0.6 % of the node charge I/(3 f)
if nfail = 0
  let tstart = 5*period
  let kick_period = (spacing + 1/nkick)*period
  let tstop = tstart + nkick*kick_period - period/4
  let tstep = period/steps
  let edge = period/200
  let amp1 = kick_share*ring_current/(3*f_r)/(2*edge)
  let amp2 = 2*amp1
  alter @ikick1[pulse] = [ 0 $&amp1 $&tstart $&edge $&edge $&edge $&kick_period 0 ]
  alter @ikick2[pulse] = [ 0 $&amp2 $&tstart $&edge $&edge $&edge $&kick_period 0 ]
  tran $&tstep $&tstop 0 $&tstep
  write vco_noise_isf.raw v(p1_r) v(p2_r) v(p3_r) v(p1_k1) v(p2_k1) v(p3_k1) v(p1_k2) v(p2_k2) v(p3_k2) v(xring.nsum) i(vkm1) i(vkm2)

  * the reference ring's last whole cycle gives the bias points
  let tlast = -1
  meas tran tlast when v(p1_r)=$&vhalf rise=last
  if tlast lt 2*period
    let nfail = nfail + 1
    echo "vco_noise: the reference ring stopped"
    let tlast = 2*period
  end
  let j = 0
  while j lt nphase
    let tphase[j] = tlast - period + j*period/nphase
    let tj = tphase[j]
    let vj = -10
    meas tran vj find v(p1_r) at=$&tj
    let hold1[j] = vj
    let vj = -10
    meas tran vj find v(p2_r) at=$&tj
    let hold2[j] = vj
    let vj = -10
    meas tran vj find v(p3_r) at=$&tj
    let hold3[j] = vj
    let vj = -10
    meas tran vj find v(xring.nsum) at=$&tj
    let holdn[j] = vj
    if hold1[j] lt -5 | hold2[j] lt -5 | hold3[j] lt -5 | holdn[j] lt -5
      let nfail = nfail + 1
    end
    let j = j + 1
  end
  destroy all
end
alter @ikick1[pulse] = [ 0 0 1n 2p 2p 2p 3n 0 ]
alter @ikick2[pulse] = [ 0 0 1n 2p 2p 2p 3n 0 ]

* .noise at the bias points: nodes held, NSUM held for the node currents
if nfail = 0
  alter rh1 resistance = 1e-3
  alter rh2 resistance = 1e-3
  alter rh3 resistance = 1e-3
  let v1 = hold1[0]
  let v2 = hold2[0]
  let v3 = hold3[0]
  alter vh1 dc = $&v1
  alter vh2 dc = $&v2
  alter vh3 dc = $&v3
  op
  let vnsum_hold = v(xring.nsum)
  destroy all
  alter vhn dc = $&vnsum_hold
  alter rhn resistance = 1e-3
  echo "nsum_hold $&vnsum_hold" >> vco_noise_lock.txt
  echo "# phase time v_p1 v_p2 v_p3 v_nsum c_p1" > vco_noise_points.txt

  let j = 0
  while j lt nphase
    let v1 = hold1[j]
    let v2 = hold2[j]
    let v3 = hold3[j]
    alter vh1 dc = $&v1
    alter vh2 dc = $&v2
    alter vh3 dc = $&v3
    noise v(s1) vctrl_r dec 1 1e4 1e8 1
    setplot previous
    write vco_noise_p1_{$&j}.raw
    destroy all
    noise v(s2) vctrl_r dec 1 1e4 1e8 1
    setplot previous
    write vco_noise_p2_{$&j}.raw
    destroy all
    noise v(s3) vctrl_r dec 1 1e4 1e8 1
    setplot previous
    write vco_noise_p3_{$&j}.raw
    destroy all

    * P1's capacitance, for q_max
    alter vh1 acmag = 1
    alter vctrl_r acmag = 0
    ac lin 1 10meg 10meg
    let cnode[j] = -imag(i(vh1))/(2*pi*1e7)
    destroy all
    alter vh1 acmag = 0
    alter vctrl_r acmag = 1

    * NSUM free, at two points of the cycle
    if j - half*floor(j/half) = 0
      alter rhn resistance = 1e12
      noise v(xring.nsum) vctrl_r dec 5 1e4 1e8 1
      setplot previous
      write vco_noise_nsum_{$&j}.raw
      destroy all
      alter rhn resistance = 1e-3
    end

    let tj = tphase[j]
    let vn = holdn[j]
    let cj = cnode[j]
    echo "$&j $&tj $&v1 $&v2 $&v3 $&vn $&cj" >> vco_noise_points.txt
    let j = j + 1
  end
end

if nfail gt 0
  echo "vco_noise: $&nfail steps failed, no noise figures"
else
  echo "vco_noise_band = $&band"
  echo "vctrl_lock_v = $&vctrl"
end
.endc

.end
