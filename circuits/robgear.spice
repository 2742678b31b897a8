* robgear: 0.5 to 1.0 GHz gear-shifted charge-pump PLL, top level
.include bias.spice
.include pfd.spice
.include cp_main.spice
.include cp_wide.spice
.include lf.spice
.include lsi.spice
.include vwin.spice
.include vco.spice
.include vco_buf.spice
.include div2_tspc.spice
.include div5to10.spice
.include dcc.spice
.include clkbuf.spice

* loop core: everything between the reference and the oscillator's control
.subckt robgear_core VDD VSS REF FB HOLD CLR FRC FRCV
+ VCTRL GEAR GEARB ACQ VA LO HI IB_VCO IB_DCC
xbias VDD VSS ib_cp ib_lsi IB_VCO IB_DCC ib_win vhold vwlo vwhi bias
xpfd VDD VSS REF FB HOLD up upb dn dnb pfd
xcp_main VDD VSS up upb dn dnb ib_cp VCTRL cp_main
xcp_wide VDD VSS up upb dn dnb ib_cp GEAR GEARB VCTRL cp_wide
xlf VDD VSS VCTRL GEAR GEARB HOLD vhold lf
xlsi VDD VSS up dn ib_lsi CLR FRC FRCV GEAR GEARB VA ACQ lsi
xvwin VDD VSS VCTRL vwlo vwhi ib_win LO HI vwin
.ends robgear_core

* whole PLL: core, ring, dividers and the serializer clock path
.subckt robgear VDD VSS REF B0 B1 B2 B3 B4 M0 M1 M2 M3 HOLD CLR FRC FRCV RSTB
+ FB VCTRL GEAR ACQ VA LO HI CLK_SER
xcore VDD VSS REF FB HOLD CLR FRC FRCV VCTRL GEAR gearb ACQ VA LO HI
+ ib_vco ib_dcc robgear_core
xvco VDD VSS VCTRL B0 B1 B2 B3 B4 ib_vco p1 p2 p3 vco
xvco_buf VDD VSS p3 vco_out vco_buf
xdiv2 VDD VSS vco_out RSTB half half_b div2_tspc
xdiv VDD VSS half half_b M0 M1 M2 M3 RSTB FB div5to10
xdcc VDD VSS vco_out CLK_SER dcc_out ib_dcc dcc
xclkbuf VDD VSS dcc_out CLK_SER clkbuf
.ends robgear
