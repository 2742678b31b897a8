* robgear ring bench: the top band at the window top, on the drawn ring

.include ../circuits/bias.spice
.include ../circuits/vco.spice
.include ../circuits/vco_buf.spice

.options method=trap
.csparam vddc = {vdd}

* supplies: the ring on its own source, as in the loop
Vdd     VDD     0 {vdd}
Vdd_vco VDD_VCO 0 {vdd}

* bias; the outputs that the ring does not use parked near their pin voltage
Xbias VDD 0 ib_cp ib_lsi ib_vco ib_dcc ib_win vhold vwlo vwhi bias
Rib_cp  ib_cp  0 50k
Rib_lsi ib_lsi 0 50k
Rib_dcc ib_dcc 0 50k
Rib_win ib_win 0 50k

* control node, set to the window top after the op
Vctrl vctrl_src 0 0.7
Rctrl vctrl_src vctrl 1k
Cctrl vctrl 0 0.95p

* band 31: every band bit high
Vb b_src 0 {vdd}
Rb0 b_src b0 100
Rb1 b_src b1 100
Rb2 b_src b2 100
Rb3 b_src b3 100
Rb4 b_src b4 100

Xvco VDD_VCO 0 vctrl b0 b1 b2 b3 b4 ib_vco p1 p2 p3 vco
Xbuf VDD 0 p3 out vco_buf

* next stage, two inverter inputs (about 15 fF), as in the loop
XMload_p1 load1 out VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMload_n1 load1 out 0   0   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload_p2 load2 out VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_n2 load2 out 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_out out 0 5f

* start-up kick: pulling P1 low starts the ring from its balanced DC point
Ikick p1 0 pulse(0 2m 10p 20p 20p 150p 1)

* NSUM held at its DC value for the first half cycle, then let go over a cycle
* (the osc bench gives the reason: the sum diode clears a start-up charge
* only slowly)
Rnref xvco.nsum nref 1meg
Cnref nref 0 1m
Btie  xvco.nsum 0 i = v(tie)*(v(xvco.nsum) - v(nref))
Vtie  tie 0 pwl(0 0.1 0.5n 0.1 1.5n 0)

.nodeset v(xvco.tm)={vdd} v(xvco.tmb)=0

.control
set num_threads=1
option noinit
let vhalf = vddc/2
let whi = 0

* the window top as the bias block gives it at this supply
op
let whi = floor(1e4*v(vwhi) + 0.5)/1e4
destroy all
alter vctrl dc = $&whi
echo "vwhi_v = $&whi"

* Rising crossings of VDD/2 by P1, P2 and P3 from 3 ns (about three cycles, after
* the tie is gone) to 8 ns, at 20 ps steps: whole periods over their span.
tran 20p 8n 0 20p
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let periods = 0
let span = 0
foreach node p1 p2 p3
  let v0 = v($node)[0,n-2]
  let v1 = v($node)[1,n-1]
  let tc = t0 + (vhalf - v0)*(t1 - t0)/(v1 - v0 + 1e-15)
  let up = (v0 lt vhalf)*(v1 ge vhalf)*(tc ge 3n)
  let nup = mean(up)*length(up)
  if nup ge 2
    let periods = periods + nup - 1
    let span = span + vecmax(tc*up) - vecmin(tc*up + (1 - up))
  end
end
if periods lt 6
  echo "ring: only $&periods periods counted, the ring does not run"
  quit 1
end
let f_high_ghz = periods/span/1e9
print f_high_ghz
.endc

.end
