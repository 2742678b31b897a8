* vwin: VCTRL window comparators, LO below VWLO and HI above VWHI

.subckt vwin VDD VSS VCTRL VWLO VWHI IB_WIN LO HI

* bias from IB_WIN, 3 uA a branch
XMN0 IB_WIN IB_WIN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 PB IB_WIN VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1 PB PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LO comparator
* PMOS pair, because its inputs sit near 0.40 V where an NMOS pair has no
* room for a tail. Above the threshold the VCTRL device cuts off and the
* decision holds up to the rail.
XMLT LTAIL PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLA LOUT1 VCTRL LTAIL VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB LDIO VWLO LTAIL VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLC LDIO LDIO VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLD LOUT1 LDIO VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second stage, twice the load device for no systematic offset at 3 uA
XMLE LOUT2 LOUT1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLF LOUT2 PB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis
* While LO is low a weak long device adds a few tens of nA of sink on LOUT1,
* so VCTRL must come back about 3 mV below VWLO before LO rises again.
XMLH LOUT1 LDIO LHYS VSS sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLS LHYS LOUT2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN LO LOUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLP LO LOUT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HI comparator
* NMOS pair, because a PMOS pair at 0.75 V runs out of headroom at 1.14 V.
XMHT HTAIL IB_WIN VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMHA HDIO VCTRL HTAIL VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHB HOUT1 VWHI HTAIL VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHC HDIO HDIO VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHD HOUT1 HDIO VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHE HOUT2 HOUT1 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHF HOUT2 IB_WIN VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* hysteresis
* While HI is high a weak extra source holds HOUT1 up, so VCTRL must drop 2.4
* to 4.7 mV before HI falls. At ff, 125 C HOUT2 sits 60 to 150 mV under VDD
* before the decision, so XMHS already conducts and HI asserts about 2 mV early.
XMHH HOUT1 HDIO HHYS VDD sg13_lv_pmos w=0.15u l=1.1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHS HHYS HOUT2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHN HI HOUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHP HI HOUT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw_VCTRL VCTRL VSS 10f
Cw_LO LO VSS 10f
Cw_HI HI VSS 10f

.ends vwin
