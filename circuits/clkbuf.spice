* serializer clock buffer

.subckt clkbuf VDD VSS IN OUT

* tapered chain, fanout about 3 a stage
XMp_1 N1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn_1 N1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp_2 N2 N1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn_2 N2 N1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp_3 N3 N2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMn_3 N3 N2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp_4 OUT N3 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=8 as=9.52p ad=9.52p ps=56.68u pd=56.68u
XMn_4 OUT N3 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* wire loads
Cw_n3 N3 VSS 4f
Cw_n2 N2 VSS 2f

.ends clkbuf
