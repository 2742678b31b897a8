* robgear osc bench: vco tuning table over every band and the VCTRL window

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
Cctrl vctrl 0 0.95p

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
* The ring rests at its balanced DC point. Pulling P1 low starts it at once,
* and from its second rising edge on the period is within 0.05 % of its final
* value.
Ikick p1 0 pulse(0 2m 10p 20p 20p 150p 1)

.control
set num_threads=1
option noinit
let vhalf = vddc/2

* VCTRL points: the window ends and VHOLD at every band, then a finer sweep
* up to 1.1 V at the two bands the search keeps for 0.5 and 1.0 GHz
let window = vector(3)
let window[0] = 0.40
let window[1] = 0.45
let window[2] = 0.75
compose sweep values 0.50 0.60 0.70 0.90 1.10
let f45 = vector(32)*0
let fprev = vector(3)*0 + 0.3e9

* values kept in the const plot across the runs
let fguess = 0
let fmeas = 0
let pmeas = 0
let tries = 0
let stretch = 1
let band = 0
let vc = 0

echo "# band vctrl_v freq_hz power_w" > osc_tuning.txt

let pass = 0
let lockband = vector(2)*0 - 1
while pass lt 2
  let npoints = 3
  let nbands = 32
  if pass = 1
    let npoints = length(sweep)
    let nbands = 2
    if lockband[1] = lockband[0]
      let nbands = 1
    end
  end
  let ib = 0
  while ib lt nbands
    let band = ib
    if pass = 1
      let band = lockband[ib]
    end
    let k = 0
    while k lt 5
      let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
      let vbit = bit*vddc
      alter vb$&k dc = $&vbit
      let k = k + 1
    end
    let j = 0
    while j lt npoints
      if pass = 0
        let vc = window[j]
        let fguess = fprev[j]
      else
        let vc = sweep[j]
        if j = 0
          let fguess = f45[band]
        end
      end
      alter vctrl dc = $&vc

      * Rising edges of the buffer output at 50 steps to the guessed cycle.
      * The first edge after the kick ends a period that is still about 0.5 %
      * long, so the count starts at the second. A ring slower than the guess
      * gets a longer run, and one much faster than the guess is run again
      * with finer steps.
      let fmeas = 0
      let stretch = 1
      let tries = 0
      while tries lt 4
        let tstop = 4.0*stretch/fguess
        let tmax = 1/(50*fguess)
        tran $&tmax $&tstop 0 $&tmax
        let n = length(time)
        let v0 = v(out)[0,n-2]
        let v1 = v(out)[1,n-1]
        let t0 = time[0,n-2]
        let t1 = time[1,n-1]
        let tc = t0 + (vhalf - v0)*(t1 - t0)/(v1 - v0 + 1e-12)
        let rise = (v0 lt vhalf)*(v1 ge vhalf)
        let kick = vecmin(tc*rise + (1 - rise))
        let rise = rise*(t0 gt kick + 0.5/fguess)
        let nrise = mean(rise)*length(rise)
        let tries = tries + 1
        if nrise ge 3
          let first = vecmin(tc*rise + (1 - rise))
          let last = vecmax(tc*rise)
          let fmeas = (nrise - 1)/(last - first)
          let i0 = i(vdd_vco)[0,n-2]
          let i1 = i(vdd_vco)[1,n-1]
          let inside = (t0 ge first)*(t1 le last)
          let charge = mean(0.5*(i0 + i1)*(t1 - t0)*inside)*length(inside)
          let pmeas = -vddc*charge/(last - first)
          if fmeas lt 1.25*fguess
            let tries = 4
          else
            let fguess = fmeas
            let stretch = 1
            let fmeas = 0
          end
        else
          let stretch = 1.5*stretch
        end
        destroy all
      end

      echo "$&band $&vc $&fmeas $&pmeas" >> osc_tuning.txt
      if fmeas gt 0
        let fguess = 0.95*fmeas
        if pass = 0
          let fprev[j] = fmeas
          if j = 1
            let f45[band] = fmeas
          end
        end
      end
      let j = j + 1
    end
    let ib = ib + 1
  end

  * bands kept by the one-sided search at VHOLD for 0.5 and 1.0 GHz
  if pass = 0
    let b = 0
    let lockband[0] = 0
    let lockband[1] = 0
    while b lt 32
      if f45[b] gt 0 & f45[b] le 0.5e9
        let lockband[0] = b
      end
      if f45[b] gt 0 & f45[b] le 1.0e9
        let lockband[1] = b
      end
      let b = b + 1
    end
  end
  let pass = pass + 1
end
.endc

.end
