* robgear divider chain testbench (div2_tspc into div5to10)

.include ../circuits/div2_tspc.spice
.include ../circuits/div5to10.spice

.option method=trap klu
* Every job's operating point needs gmin stepping, so the plain Newton attempt, which
* failed each time after 100 iterations, is skipped. The operating point is unchanged.
.option noopiter

Vsup vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* input clock, through a full-swing inverter like vco_buf
Vclk clksrc 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rclk clksrc clkin 100
XMip ck clkin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMin ck clkin 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset, released a quarter cycle after an input rise (CK of div2_tspc low)
Vrst rstsrc 0 pulse(0 {vdd} 1.25n 40p 40p 1u 2u)
Rrst rstsrc rstb 200

* divide code
Vm0 m0src 0 dc 0
Vm1 m1src 0 dc {vdd}
Vm2 m2src 0 dc 0
Vm3 m3src 0 dc {vdd}
Rm0 m0src m0 200
Rm1 m1src m1 200
Rm2 m2src m2 200
Rm3 m3src m3 200

Xdiv2 vdiv 0 ck rstb q qb div2_tspc
Xdiv5 vdiv 0 q qb m0 m1 m2 m3 rstb fb div5to10

* load: the PFD on FB
Cload_fb fb 0 10f

.control
set num_threads=1
let vd = @vsup[dc]
let vth = vd/2
set errors = 0
set delay = 0
set power = 0

* jobs 5 to 10: M = 5..10 at 1.0 GHz
* jobs 21 to 26: bisection of the highest input frequency with M = 5, from the
* bracket 1.0 to 5.0 GHz down to 63 MHz. fmax is the highest frequency seen to
* divide correctly, or 0 if none did.
set f_good = 0
set f_lo = 1e9
set f_hi = 5e9
foreach job 5 6 7 8 9 10 21 22 23 24 25 26
  let mcode = 5
  let fin = ($f_lo + $f_hi)/2
  if $job lt 20
    let mcode = $job
    let fin = 1e9
  end
  let period = 1/fin
  let b3 = floor(mcode/8)
  let b2 = floor((mcode - 8*b3)/4)
  let b1 = floor((mcode - 8*b3 - 4*b2)/2)
  let b0 = mcode - 8*b3 - 4*b2 - 2*b1
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  alter @vm0[dc] = $&v0
  alter @vm1[dc] = $&v1
  alter @vm2[dc] = $&v2
  alter @vm3[dc] = $&v3
  let width = period/2 - 40e-12
  alter @vclk[pulse] = [ 0 $&vd 0 40e-12 40e-12 $&width $&period ]
* The chain is already in reset at the operating point, so one input cycle of reset
* is enough before the release.
  let trst = period + period/4
  alter @vrst[pulse] = [ 0 $&vd $&trst 40e-12 40e-12 1e-6 2e-6 ]

* reset, the first FB edge, then two FB periods
* The first FB edge comes about 2M + 1 input cycles after RSTB wherever the chain
* divides, so 2M + 4 cycles are allowed for it. A later or missing edge fails the job.
* Only the M = 10 run times edges, so it alone keeps 50 steps a cycle. The other
* code runs only count FB edges, so they take 10 steps a cycle and trtol=50, which
* left every count unchanged and saved about a third of their time. The search
* runs keep the default trtol, since their verdict rests on the chain's timing
* near its limit, and are held to at least 20 steps a cycle.
  let tstop = trst + period*(4 + 6*mcode)
  let tstep = period/50
  option trtol=7
  if $job lt 10
    let tstep = period/10
    option trtol=50
  end
  if $job gt 20
    let tstep = period/20
  end
  tran $&tstep $&tstop 0 $&tstep
  linearize v(ck) v(q) v(fb) i(vdiv)

* rising edges on the uniform grid
  let npoints = length(time)
  let late = time[1,npoints-1]
  let fbhigh = v(fb) gt vth
  let qhigh = v(q) gt vth
  let ckhigh = v(ck) gt vth
  let fbrise = fbhigh[1,npoints-1]*(1 - fbhigh[0,npoints-2])
  let qrise = qhigh[1,npoints-1]*(1 - qhigh[0,npoints-2])
  let ckrise = ckhigh[1,npoints-1]*(1 - ckhigh[0,npoints-2])
  let fbtimes = late*fbrise + (1 - fbrise)
  let tfb1 = vecmin(fbtimes)
  let tfb2 = vecmin(fbtimes + (fbtimes le tfb1))
  let tfb3 = vecmin(fbtimes + (fbtimes le tfb2))
  let ratio1 = (tfb2 - tfb1)/period
  let ratio2 = (tfb3 - tfb2)/period
  let good = (abs(ratio1 - 2*mcode) lt 0.5)*(abs(ratio2 - 2*mcode) lt 0.5)
  echo "M $&mcode, $&fin Hz: FB periods of $&ratio1 and $&ratio2 input cycles"

  if $job lt 20
    let errors = $errors + 1 - good
    set errors = "$&errors"
  end
  if ($job eq 5) & (good eq 1)
    set f_good = 1e9
  end
  if $job gt 20
    if good eq 1
      set f_lo = "$&fin"
      set f_good = "$&fin"
    else
      set f_hi = "$&fin"
    end
  end
  if $job eq 10
* the Q and CK edges that launched FB edge 2, crossings interpolated
    let qtimes = late*qrise*(late lt tfb2)
    let tq = vecmax(qtimes)
    let ckmark = ckrise*(late lt tq)
    let cklast = ckmark*(late*ckmark ge vecmax(late*ckmark))
    let fblast = fbrise*(late eq tfb2)
    let step = late[1] - late[0]
    let ckbefore = v(ck)[0,npoints-2]
    let ckafter = v(ck)[1,npoints-1]
    let fbbefore = v(fb)[0,npoints-2]
    let fbafter = v(fb)[1,npoints-1]
    let ckshift = (ckafter - vth)/(ckafter - ckbefore + 1 - cklast)*step
    let fbshift = (fbafter - vth)/(fbafter - fbbefore + 1 - fblast)*step
    let tck = mean(cklast*(late - ckshift))*length(late)
    let tfb = mean(fblast*(late - fbshift))*length(late)
    let delay = (tfb - tck)*1e12
    set delay = "$&delay"

* supply over two FB periods
    let window = (time ge tfb1)*(time lt tfb3)
    let power = -mean(i(vdiv)*window)/mean(window)*vd*1e6
    set power = "$&power"
  end
  destroy all
end

* first FB edge after RSTB, at the target frequency, M = 5 and 10, RSTB at 16 phases of
* the input cycle. The search's race is exact when it comes 2M input cycles after RSTB.
* The offset moves with the phase by one input cycle in all, and jumps back by one where
* div2_tspc is released just after CK falls, so its extremes lie next to that point.
* first_window_pct is the largest offset as a share of the search's window of 16 FB
* periods, which is how far it moves the search's decision.
set offset = 0
foreach mcode 5 10
  let mc = $mcode
  let fin = mc*1e8
  let period = 1/fin
  let b3 = floor(mc/8)
  let b2 = floor((mc - 8*b3)/4)
  let b1 = floor((mc - 8*b3 - 4*b2)/2)
  let b0 = mc - 8*b3 - 4*b2 - 2*b1
  let v0 = b0*vd
  let v1 = b1*vd
  let v2 = b2*vd
  let v3 = b3*vd
  alter @vm0[dc] = $&v0
  alter @vm1[dc] = $&v1
  alter @vm2[dc] = $&v2
  alter @vm3[dc] = $&v3
  let width = period/2 - 40e-12
  alter @vclk[pulse] = [ 0 $&vd 0 40e-12 40e-12 $&width $&period ]
  let low = 100
  let high = -100
  foreach phase 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trst = period*(2 + $phase/16)
    alter @vrst[pulse] = [ 0 $&vd $&trst 40e-12 40e-12 1e-6 2e-6 ]
    let tstop = trst + period*(2*mc + 3)
    let tstep = period/20
    tran $&tstep $&tstop 0 $&tstep
    meas tran trstb when v(rstb)=$&vth rise=1
    meas tran tfirst when v(fb)=$&vth rise=1 from=$&trst
    let cycles = (tfirst - trstb)/period - 2*mc
    let ns = (tfirst - trstb)*1e9
    echo "first FB, M $&mc, RSTB at $phase/16 of a cycle: $&ns ns, 2M plus $&cycles input cycles"
    if cycles lt low
      let low = cycles
    end
    if cycles gt high
      let high = cycles
    end
    destroy all
  end
  let worst = high
  if abs(low) gt abs(high)
    let worst = low
  end
  let share = 100*worst/(32*mc)
  echo "first FB, M $&mc: 2M plus $&low to $&high input cycles after RSTB"
  if abs(share) gt abs($offset)
    set offset = "$&share"
  end
end

echo "div_errors = $errors"
echo "delay_ps = $delay"
let fmax_ghz = $f_good/1e9
echo "fmax_ghz = $&fmax_ghz"
echo "power_uw = $power"
echo "first_window_pct = $offset"
.endc
.end
