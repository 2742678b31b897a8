* vco_buf: two-inverter clock buffer from a ring node

.subckt vco_buf VDD VSS IN OUT

* input inverter, small to keep the ring node load light
XMP1 MID IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 MID IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter, fanout of about 3 into div2_tspc, dcc and their wires
XMP2 OUT MID VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMN2 OUT MID VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire loads
Cw_MID MID VSS 3f
Cw_OUT OUT VSS 10f

.ends vco_buf
