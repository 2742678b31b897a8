* dcc bench: duty-cycle corrector with the serializer clock buffer and its load

.param fclk=1e9
.param duty_in=0.4
.param period={1/fclk}
.param tedge=40p

.include ../circuits/dcc.spice
.include ../circuits/clkbuf.spice
.include ../circuits/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
* The corrector and the buffer have their own source so their power can be read alone.
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* bias
Xbias vdd 0 0 0 0 ib_dcc 0 vhold vwlo vwhi bias

* clock at the VCO-buffer drive level
* The inverter flips the pulse, so the pulse is high for 1 - duty_in of the period.
Vclk pclk 0 pulse(0 {vdd} 0 {tedge} {tedge} {(1-duty_in)*period-tedge} {period})
XMp_drive in pclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn_drive in pclk 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* div2_tspc clock pin
Cdiv in 0 5f

* device under test
Xdcc vdut 0 in clk_ser dcc_out ib_dcc dcc
Xclkbuf vdut 0 dcc_out clk_ser clkbuf

* serializer clock load: four flops, the output mux and 100 fF of wire
Xff0 q0 qn0 clk_ser qn0 vdd vdd 0 sg13g2_dfrbp_2
Xff1 q1 qn1 clk_ser qn1 vdd vdd 0 sg13g2_dfrbp_2
Xff2 q2 qn2 clk_ser qn2 vdd vdd 0 sg13g2_dfrbp_2
Xff3 q3 qn3 clk_ser qn3 vdd vdd 0 sg13g2_dfrbp_2
Xmux ser q0 q1 clk_ser vdd 0 sg13g2_mux2_2
Cwire clk_ser 0 100f

* constants read back by the control block
Vfclk nfclk 0 {fclk}
Rfclk nfclk 0 1meg

.control
set num_threads=1
option method=trap
set noaskquit

op
let vmid = v(vdd)/2
let vlow = 0.1*v(vdd)
let vhigh = 0.9*v(vdd)
let period = 1/v(nfclk)
let tstep = period/50
* 20 cycles for the final duty
let tw = 2.0e-6 - 21.5*period
set vmid = "$&vmid"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set period = "$&period"
set tstep = "$&tstep"
set tw = "$&tw"
set settle_worst = 0

foreach din 0.4 0.6
  alterparam duty_in=$din
  reset
  save v(clk_ser) i(vdut)
  tran $tstep 2.0e-6 0 $tstep

  * final duty from the crossings of the last 20 cycles
  let duty_sum = 0
  let k = 0
  let ok = 1
  while k < 20
    let kr = k + 1
    let trk = -1
    let tfk = -1
    let tnk = -1
    meas tran trk when v(clk_ser)=$vmid rise=$&kr from=$tw
    meas tran tfk when v(clk_ser)=$vmid fall=1 from=$&trk
    meas tran tnk when v(clk_ser)=$vmid rise=1 from=$&tfk
    if trk < 0 or tfk < trk or tnk < tfk
      let ok = 0
      break
    end
    let duty_sum = duty_sum + (tfk - trk)/(tnk - trk)
    let k = k + 1
  end
  let duty_pct = -1
  if ok = 1
    let duty_pct = 100*duty_sum/20
  end
  echo "duty_pct = $&duty_pct"

  * power of dcc and clkbuf over the same cycles
  if $din = 0.4
    let idut = 1
    meas tran idut avg i(vdut) from=$tw to=2.0e-6
    let pw = -1e3*idut*$vmid*2
    set power_mw = "$&pw"
    let trise = -1e-12
    let tfall = -1e-12
    meas tran trise trig v(clk_ser) val=$vlow rise=1 from=$tw targ v(clk_ser) val=$vhigh rise=1 from=$tw
    meas tran tfall trig v(clk_ser) val=$vhigh fall=1 from=$tw targ v(clk_ser) val=$vlow fall=1 from=$tw
    let edge = 0.5e12*(trise + tfall + abs(trise - tfall))
    set edge_ps = "$&edge"
  end

  * settling: end of the last 10-cycle window outside 50 +/- 2 %
  * The window duty is the mean of v(clk_ser)/VDD on a uniform grid, so it
  * is not quantized by the grid step as a count of samples above VDD/2 is.
  linearize v(clk_ser)
  let level = v(clk_ser)/(2*$vmid)
  let npts = length(level)
  let cum = avg(level)*vector(npts) + avg(level)
  let wduty = (cum[500, npts-1] - cum[0, npts-501])/500
  let tend = time[500, npts-1]
  let late = abs(wduty - 0.5) gt 0.02
  let settle = 1e6*vecmax(late*tend)
  if settle > $settle_worst
    set settle_worst = "$&settle"
  end
  setplot previous
end

echo "settle_us = $settle_worst"
echo "power_mw = $power_mw"
echo "edge_ps = $edge_ps"
.endc

.end
