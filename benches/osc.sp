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
* The ring rests at its balanced DC point, and pulling P1 low starts it at once.
Ikick p1 0 pulse(0 2m 10p 20p 20p 150p 1)

* NSUM start-up tie
* Starting the ring puts a charge on NSUM, and the sum diode takes several
* cycles to remove it, halving it about once a cycle, while the period
* follows NSUM at about 0.4 % a mV. In steady oscillation NSUM averages its DC
* value to within 0.02 mV, so for the first half cycle NSUM is tied through
* 10 Ohm to that value, held on Cnref since the DC point. The tie is then
* ramped out over a whole cycle, because a quick release starts a settling
* of its own. It carries no current at DC and none during the count.
Rnref xvco.nsum nref 1meg
Cnref nref 0 1m
Btie xvco.nsum 0 i = v(tie)*(v(xvco.nsum) - v(nref))
Vtie tie 0 pwl(0 0.1 1n 0.1 3n 0)

* op start
* The legs of the band bits that are off and the start-up detector's TM are
* held by leakage alone, and from the default start a point's op often took
* 100 Newton iterations and then gmin stepping. Started at their resting
* levels, most ops at tt, -40 C, 1.26 V and 125 C, 1.14 V converge in about
* 50 iterations, to the same solution.
.nodeset v(xvco.tm)={vdd} v(xvco.tmb)=0
.nodeset v(xvco.nl1)={vdd} v(xvco.nl2)={vdd} v(xvco.nl3)={vdd} v(xvco.nl4)={vdd} v(xvco.nl5)={vdd}

.control
set num_threads=1
option noinit
let vhalf = vddc/2
let hold = 0
let wlo = 0
let whi = 0

* mismatch draw
* The kit gives each device its own Vth and mobility shift in a mismatch run
* and exactly none at a corner, so the load's shift tells a sample run from a
* corner run. A sample is judged on the band overlap alone, which reads only
* the window ends, so its VHOLD points and the finer sweep are left out.
let shift = abs(@n.xmload_n1.nsg13_lv_nmos[delvto]) + abs(@n.xmload_n1.nsg13_lv_nmos[factuo] - 1)
let drawn = shift gt 0

* window ends and VHOLD as the bias block gives them at this supply, to 0.1 mV
op
let hold = floor(1e4*v(vhold) + 0.5)/1e4
let wlo = floor(1e4*v(vwlo) + 0.5)/1e4
let whi = floor(1e4*v(vwhi) + 0.5)/1e4
destroy all

* VCTRL points: the window ends and VHOLD at every band, then a finer sweep
* up to 1.1 V at the two bands the search keeps for 0.5 and 1.0 GHz
let window = vector(3)
let window[0] = wlo
let window[1] = hold
let window[2] = whi
compose sweep values 0.50 0.60 0.70 0.90 1.10
let fhold = vector(32)*0
let flow = vector(32)*0
let fprev = vector(3)*0 + 0.3e9

* values kept in the const plot across the runs
let fguess = 0
let fmeas = 0
let pmeas = 0
let tries = 0
let stretch = 1
let band = 0
let vc = 0
let periods = 0
let span = 0
let skip = 0

echo "# window ends and VHOLD from the bias block at this supply" > osc_tuning.txt
echo "vwlo_v $&wlo" >> osc_tuning.txt
echo "vhold_v $&hold" >> osc_tuning.txt
echo "vwhi_v $&whi" >> osc_tuning.txt
echo "# 1 in a mismatch run, whose table holds the window ends alone" >> osc_tuning.txt
echo "mismatch_draw $&drawn" >> osc_tuning.txt
echo "# band vctrl_v freq_hz power_w" >> osc_tuning.txt

let pass = 0
let passes = 2 - drawn
let lockband = vector(2)*0 - 1
while pass lt passes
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
      let skip = 0
      if pass = 0
        let vc = window[j]
        let fguess = fprev[j]

        * No figure reads VHOLD on a band that is above 1.0 GHz already at
        * the window bottom, nor on the band above it, so those points are
        * left out.
        if j = 1 & flow[band] ge 1e9
          if band = 0
            let skip = 1
          else
            if flow[band - 1] ge 1e9
              let skip = 1
            end
          end
        end
        if j = 1 & drawn = 1
          let skip = 1
        end
      else
        let vc = sweep[j]
        if j = 0
          let fguess = fhold[band]
        end
      end
      alter vctrl dc = $&vc

      * Crossings of VDD/2 by P1, P2 and P3, rising and falling, from 1.7 to
      * 3.2 guessed cycles, at 50 steps to the guessed cycle. Each of the six
      * sequences with two crossings or more gives whole periods, and their
      * sum over their time spans is the frequency, which averages out the
      * step grid. A ring slower than the guess gets a longer run, and one
      * much faster than the guess is run again with finer steps.
      let fmeas = 0
      let stretch = 1
      let tries = 0
      if skip = 1
        let tries = 4
      end
      while tries lt 4
        let tstop = 3.2*stretch/fguess
        let tmax = 1/(50*fguess)
        let tcount = 1.7/fguess
        let tie1 = 0.5/fguess
        let tie2 = 1.5/fguess
        alter @vtie[pwl] = [ 0 0.1 $&tie1 0.1 $&tie2 0 ]
        tran $&tmax $&tstop 0 $&tmax
        let n = length(time)
        let t0 = time[0,n-2]
        let t1 = time[1,n-1]
        let periods = 0
        let span = 0
        let first = 0
        let last = 0
        foreach node p1 p2 p3
          let v0 = v($node)[0,n-2]
          let v1 = v($node)[1,n-1]
          let tc = t0 + (vhalf - v0)*(t1 - t0)/(v1 - v0 + 1e-15)
          let late = tc ge tcount
          let up = (v0 lt vhalf)*(v1 ge vhalf)*late
          let down = (v0 ge vhalf)*(v1 lt vhalf)*late
          let nup = mean(up)*length(up)
          let ndown = mean(down)*length(down)
          if nup ge 2
            let periods = periods + nup - 1
            let span = span + vecmax(tc*up) - vecmin(tc*up + (1 - up))
            if first = 0
              let first = vecmin(tc*up + (1 - up))
              let last = vecmax(tc*up)
            end
          end
          if ndown ge 2
            let periods = periods + ndown - 1
            let span = span + vecmax(tc*down) - vecmin(tc*down + (1 - down))
          end
        end
        let tries = tries + 1
        if periods ge 2 & first gt 0
          let fmeas = periods/span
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

      if skip = 0
        echo "$&band $&vc $&fmeas $&pmeas" >> osc_tuning.txt
      end
      if fmeas gt 0
        let fguess = fmeas
        if pass = 0
          let fprev[j] = fmeas
          if j = 0
            let flow[band] = fmeas
          end
          if j = 1
            let fhold[band] = fmeas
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
      if fhold[b] gt 0 & fhold[b] le 0.5e9
        let lockband[0] = b
      end
      if fhold[b] gt 0 & fhold[b] le 1.0e9
        let lockband[1] = b
      end
      let b = b + 1
    end
  end
  let pass = pass + 1
end
.endc

.end
