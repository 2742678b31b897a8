* robgear osc bench: vco tuning curves over every band and the VCTRL window

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/vco_buf.spice

.options method=trap
.csparam vddc = {vdd}

* supplies, the vco on its own source for power
Vdd VDD 0 {vdd}
Vdd_vco VDD_VCO 0 {vdd}

* bias, with the other outputs parked in resistors near their pin voltage
Xbias VDD 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
Rib_cp ib_cp 0 50k
Rib_lsi ib_lsi 0 50k
Rib_dcc ib_dcc 0 50k
Rib_win ib_win 0 50k

* loop filter node
Vctrl vctrl_src 0 0.45
Rctrl vctrl_src vctrl 1k

* band code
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

Xvco VDD_VCO 0 vctrl b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
Xbuf VDD 0 p3 out vco_buf

* next stage, two inverter inputs (about 15 fF)
XMload_p1 load1 out VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_n1 load1 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_p2 load2 out VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_n2 load2 out 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_out out 0 5f

* start-up kick
* The ring rests at its balanced DC point, so a 100 ps pulse into P1 starts
* it within a cycle.
Ikick 0 p1 pulse(0 100u 10p 20p 20p 100p 1)

.control
set num_threads=1
option noinit
let vpoints = vector(3)
let vpoints[0] = 0.40
let vpoints[1] = 0.45
let vpoints[2] = 0.75
let f40 = vector(32)*0
let f45 = vector(32)*0
let f75 = vector(32)*0
let fprev = vector(3)*0
let nfail = 0
* made here, in the const plot, so that destroying each run's plot keeps them
let fguess = 0
let fmeas = 0
let tstop = 0
let tmax = 0
let vhalf = vddc/2

* every band at the window ends and at VHOLD
let band = 0
while band lt 32
  let k = 0
  while k lt 5
    let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
    let vbit = bit*vddc
    alter vb$&k dc = $&vbit
    let k = k + 1
  end
  let j = 0
  while j lt 3
    let vc = vpoints[j]
    alter vctrl dc = $&vc
    let fguess = fprev[j]
    if band = 0
      * Band 0 has no neighbour to go by, so an 80 ns probe counts the rising
      * edges first. A measure that finds nothing would void the run.
      tran 50p 80n 0 50p
      let high = v(out) gt $&vhalf
      let n = length(high)
      let change = high[1,n-1] - high[0,n-2]
      let rising = change gt 0
      let nrise = mean(rising)*length(rising)
      let fguess = 0.8*(nrise - 1)/80e-9
      if nrise lt 4
        let fguess = 20e6
      end
      destroy all
    end

    * nine cycles at the expected frequency, 60 steps a cycle
    let tstop = 9/fguess
    let tmax = 1/(60*fguess)
    tran $&tmax $&tstop 0 $&tmax
    let t1 = -1
    let t2 = -1
    let fmeas = 0
    meas tran t1 when v(out)=$&vhalf rise=3
    meas tran t2 when v(out)=$&vhalf rise=7
    if t1 gt 0 & t2 gt t1
      let fmeas = 4/(t2 - t1)
    end
    destroy all
    if fmeas = 0
      let nfail = nfail + 1
    end
    if j = 0
      let f40[band] = fmeas
    end
    if j = 1
      let f45[band] = fmeas
    end
    if j = 2
      let f75[band] = fmeas
    end
    if fmeas gt 0
      let fprev[j] = fmeas
    end
    let j = j + 1
  end
  let band = band + 1
end

* tuning table, one line a band, frequencies in Hz
echo "# band f_0v40_hz f_0v45_hz f_0v75_hz" > osc_tuning.txt
let band = 0
while band lt 32
  let fa = f40[band]
  let fb = f45[band]
  let fc = f75[band]
  echo "$&band $&fa $&fb $&fc" >> osc_tuning.txt
  let band = band + 1
end

* overlap and reach over adjacent bands
let overlap = 1e3
let reach = 1e3
let band = 0
while band lt 31
  let span = f75[band] - f40[band]
  let ovl = 100*(f75[band] - f40[band+1])/span
  let step = f45[band+1] - f45[band]
  let rch = (f75[band] - f45[band])/step
  if ovl lt overlap
    let overlap = ovl
  end
  if rch lt reach
    let reach = rch
  end
  let band = band + 1
end

* band nearest 1 GHz at the window centre
let best = 0
let dbest = 1e12
let band = 0
while band lt 32
  let d = abs((f45[band] + f75[band])/2 - 1e9)
  if d lt dbest
    let dbest = d
    let best = band
  end
  let band = band + 1
end
let kvco = (f75[best] - f45[best])/0.30/1e6

* vco power there at VCTRL = 0.6 V
let k = 0
while k lt 5
  let bit = floor(best/2^k) - 2*floor(best/2^(k+1))
  let vbit = bit*vddc
  alter vb$&k dc = $&vbit
  let k = k + 1
end
alter vctrl dc = 0.6
let fguess = f45[best]
let tstop = 9/fguess
let tmax = 1/(60*fguess)
tran $&tmax $&tstop 0 $&tmax
let t1 = -1
let t2 = -1
meas tran t1 when v(out)=$&vhalf rise=3
meas tran t2 when v(out)=$&vhalf rise=7
let power = 0
if t1 gt 0 & t2 gt t1
  meas tran ivco avg i(vdd_vco) from=$&t1 to=$&t2
  let power = -ivco*vddc*1e3
else
  let nfail = nfail + 1
end

let flow = f40[0]/1e9
let fhigh = f75[31]/1e9
echo "vco_band_at_1ghz $&best, failed points $&nfail"
if nfail gt 0
  echo "osc: $&nfail operating points did not oscillate, figures withheld"
else
  echo "f_low_ghz = $&flow"
  echo "f_high_ghz = $&fhigh"
  echo "overlap_min_pct = $&overlap"
  echo "reach_steps_min = $&reach"
  echo "kvco_mhz_per_v = $&kvco"
  echo "power_mw = $&power"
end
.endc

.end
