* dcc bench: corrector with the serializer clock buffer and its load

.include ../circuits/bias.spice
.include ../circuits/vco_buf.spice
.include ../circuits/div2_tspc.spice
.include ../circuits/dcc.spice
.include ../circuits/clkbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param duty_in=0.4
.param period={1/fclk}
.param tedge=50p

* supplies
* The corrector and the buffer each have their own source so that their power can be read.
Vdd vdd 0 {vdd}
Vdcc vdd_dcc 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* bias
Xbias vdd 0 0 0 0 ib_dcc 0 vhold vwlo vwhi bias

* clock
* A ring node stands behind 100 Ohm, and vco_buf drives the corrector and div2_tspc
* as it does in the loop.
Vsrc src 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty_in*period-tedge} {period})
Rsrc src ring 100
Xdrv vdd 0 ring in vco_buf
Xdiv vdd 0 in vdd div_q div_qb div2_tspc
Cw_divq div_q 0 5f

* device under test
Xdcc vdd_dcc 0 in clk_ser dcc_out ib_dcc dcc
Xclkbuf vdd_buf 0 dcc_out clk_ser clkbuf

* serializer clock load
* One kit flip-flop with m=4 stands for the four, which share clock, data and state. Against
* four instances it drew the same supply charge a cycle (within 0.05 %), so ngspice keeps the
* m of a kit cell, and gave the same corrected duty within 0.07 % in 0.56 of the time. D is
* held low, since toggling data moved the duty by under 0.001 % and only cost time.
Xff0 q0 qn0 clk_ser 0 vdd vdd 0 sg13g2_dfrbp_2 m=4
Xmux ser q0 q0 clk_ser vdd 0 sg13g2_mux2_2
Cw_clk clk_ser 0 100f

* integrator at zero trim
* VD and AVG start at REF, where the steering pair is balanced. Solved with the clock
* stopped, the operating point leaves VD near a rail, and the 5 uA tail would then need
* about 0.1 us to slew it back.
.ic v(xdcc.vd)={vdd/3} v(xdcc.avg)={vdd/3}

* constants for the control block
.csparam vmid={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam per={1/fclk}

* integration
* The step is held to 20 ps at both rates, which keeps the window duty as steady
* as trtol=1 did at about half the cost. With a 200 ps limit and the default trtol
* the settled duty wandered by up to 0.5 % from one window to the next, and with a
* 40 ps limit by 0.3 %.
.option method=trap klu

.control
set num_threads=1

let wlen = 8*per
let nwin = floor(0.8e-6/wlen)
let tend = nwin*wlen + 2*per
let tstep = 20p
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set per = "$&per"
set wlen = "$&wlen"
set nwin = "$&nwin"
set tend = "$&tend"
set tstep = "$&tstep"
set failed = 0
set settle_worst = 0
set power_worst = 0
set buf_worst = 0
set edge_worst = 0

foreach din 0.4 0.6
  * The deck is parsed with the first input duty, so only the second needs a reset.
  if $din <> 0.4
    alterparam duty_in=$din
    reset
  end

  * eight cycles at a time until four windows agree within 0.08 %
  * The save follows delete all, which would drop it too, and every node would
  * then be saved. Later deletes leave the running analysis's vectors alone.
  let tnext = $wlen + $per
  delete all
  save v(in) v(clk_ser) i(vdcc) i(vbuf)
  stop when time > $&tnext
  tran $tstep $tend 0 $tstep
  let window_duty = vector($nwin)*0 - 1
  let settled = 0
  let j = 0
  while j < $nwin
    let window_start = j*$wlen
    let valid = 1
    let high_time = 0
    let first_rise = -1
    meas tran first_rise when v(clk_ser)=$vmid rise=1 from=$&window_start
    if first_rise < window_start
      let valid = 0
    end
    let next_rise = first_rise
    let k = 1
    while k <= 8
      if valid = 0
        break
      end
      let rise_at = next_rise
      let fall_at = -1
      let next_rise = -1
      meas tran fall_at when v(clk_ser)=$vmid fall=1 from=$&rise_at
      meas tran next_rise when v(clk_ser)=$vmid rise=1 from=$&fall_at
      if fall_at < rise_at or next_rise < fall_at
        let valid = 0
      end
      let high_time = high_time + fall_at - rise_at
      let k = k + 1
    end
    if valid = 1
      let window_duty[j] = 100*high_time/(next_rise - first_rise)
    end
    let duty_now = window_duty[j]
    echo "window $&j duty $&duty_now"
    if j >= 3
      let recent = window_duty[j - 3, j]
      if vecmin(recent) > 0 and vecmax(recent) - vecmin(recent) <= 0.08
        let settled = 1
        break
      end
    end
    let j = j + 1
    if j < $nwin
      let tnext = (j + 1)*$wlen + $per
      delete all
      stop when time > $&tnext
      resume
    end
  end
  delete all

  if settled = 0
    let recent = window_duty[$nwin - 4, $nwin - 1]
    echo "dcc: input duty $din not settled after $nwin windows of eight cycles, last windows $&recent %"
    set failed = 1
  else
    * duty of the last sixteen cycles, and the end of the last window more than 0.25 % away
    let final = (window_duty[j - 1] + window_duty[j])/2
    let away = abs(window_duty[0, j] - final) gt 0.25
    let window_end = (vector(j + 1) + 1)*$wlen
    let settle = 1e6*vecmax(away*window_end)
    let tfrom = (j - 1)*$wlen
    let first_edge = -1
    let last_edge = -1
    meas tran first_edge when v(clk_ser)=$vmid rise=1 from=$&tfrom
    meas tran last_edge when v(clk_ser)=$vmid rise=17 from=$&tfrom
    let dcc_current = 1
    let buf_current = 1
    meas tran dcc_current avg i(vdcc) from=$&first_edge to=$&last_edge
    meas tran buf_current avg i(vbuf) from=$&first_edge to=$&last_edge
    let dcc_power = -1e3*dcc_current*2*$vmid
    let buf_power = -1e3*buf_current*2*$vmid

    * input duty over the same cycles
    let in_high_time = 0
    let in_first = -1
    let k = 1
    while k <= 16
      let rise_at = -1
      let fall_at = -1
      meas tran rise_at when v(in)=$vmid rise=$&k from=$&tfrom
      meas tran fall_at when v(in)=$vmid fall=1 from=$&rise_at
      if k = 1
        let in_first = rise_at
      end
      let in_high_time = in_high_time + fall_at - rise_at
      let k = k + 1
    end
    let in_last = -1
    meas tran in_last when v(in)=$vmid rise=17 from=$&tfrom
    let in_duty = 100*in_high_time/(in_last - in_first)

    * clock edges at the flip-flops, 10-90 %
    let trise = -1
    let tfall = -1
    let half_on = first_edge + 0.5*$per
    meas tran trise trig v(clk_ser) val=$vlow rise=1 from=$&half_on targ v(clk_ser) val=$vhigh rise=1 from=$&half_on
    meas tran tfall trig v(clk_ser) val=$vhigh fall=1 from=$&first_edge targ v(clk_ser) val=$vlow fall=1 from=$&first_edge
    let edge = 1e12*trise
    if tfall > trise
      let edge = 1e12*tfall
    end

    if first_edge < tfrom or last_edge < first_edge or in_first < tfrom or in_last < in_first or trise <= 0 or tfall <= 0
      echo "dcc: input duty $din, a measure over the last sixteen cycles failed"
      set failed = 1
    end
    if $din = 0.4
      set duty_low = "$&final"
      set in_low = "$&in_duty"
    else
      set duty_high = "$&final"
      set in_high = "$&in_duty"
    end
    if settle > $settle_worst
      set settle_worst = "$&settle"
    end
    if dcc_power > $power_worst
      set power_worst = "$&dcc_power"
    end
    if buf_power > $buf_worst
      set buf_worst = "$&buf_power"
    end
    if edge > $edge_worst
      set edge_worst = "$&edge"
    end
  end
  destroy all
end

* The judged figure is the case farther from 50 %.
if $failed = 0
  let low = $duty_low
  let high = $duty_high
  let worst = low
  if abs(high - 50) > abs(low - 50)
    let worst = high
  end
  echo "duty_low_pct = $duty_low"
  echo "duty_high_pct = $duty_high"
  echo "in_low_pct = $in_low"
  echo "in_high_pct = $in_high"
  echo "duty_pct = $&worst"
  echo "settle_us = $settle_worst"
  echo "power_mw = $power_worst"
  echo "buf_power_mw = $buf_worst"
  echo "edge_ps = $edge_worst"
end
.endc

.end
