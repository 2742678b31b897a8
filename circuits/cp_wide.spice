* robgear wide-gear charge pump, 15 x cp_main, switched by GEAR
.subckt cp_wide VDD VSS UP UPB DN DNB IB_CP GEAR GEARB VCTRL

* master, a copy of cp_main's
* Only the IB_CP gate is shared, so we rebuild cp_main's master current here
* from the same devices. The legs then mirror 15 units of it at the drain
* voltages that the cascodes give cp_main's legs.
XMnib VBP IB_CP VSS VSS sg13_lv_nmos w=13u l=4u ng=13 as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMpfd D1 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnvt D1 G1 VSS VSS sg13_lv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMnfol VBP D1 G1 VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRvt G1 VSS VSS rppd w=0.5u l=164u b=0
XCd1 D1 VSS cap_cmim w=5u l=5u

* PMOS master behind an always-on copy of one enable-switch unit
XMpmen PMTOP VSS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpm PM VBP PMTOP VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpmc VBP VBPC PM VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* PMOS cascode gate
XMnbp VBPC IB_CP VSS VSS sg13_lv_nmos w=10u l=4u ng=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpbp PB PB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRbp PB VBPC VSS rppd w=0.5u l=150u b=0

* NMOS master
XMpnen PNTOP VSS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpn PN VBP PNTOP VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpnc VBN VBPC PN VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMnmc VBN VBNC NM VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMnm NM VBN NMBOT VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnmen NMBOT VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS cascode gate
XMpbn VBNC VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRbn VBNC NB VSS rppd w=0.5u l=93u b=0
XMnbn NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable switches, 15 units each
* The leg gates stay biased while GEAR is low, because recharging about 4 pF of
* PMOS leg gate from a 6.5 uA master would take about half a microsecond.
XMpen STOP GEARB VDD VDD sg13_lv_pmos w=30u l=0.13u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XMnen SBOT GEAR VSS VSS sg13_lv_nmos w=15u l=0.13u ng=15 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* source and sink legs, 15 units
XMpsr SOURCE VBP STOP VDD sg13_lv_pmos w=120u l=4u ng=30 as=40.8p ad=40.8p ps=240.68u pd=240.68u
XMpsrc PX VBPC SOURCE VDD sg13_lv_pmos w=240u l=0.5u ng=60 as=81.6p ad=81.6p ps=480.68u pd=480.68u
XMnsk SINK VBN SBOT VSS sg13_lv_nmos w=60u l=2u ng=30 as=20.4p ad=20.4p ps=120.68u pd=120.68u
XMnskc NX VBNC SINK VSS sg13_lv_nmos w=120u l=0.5u ng=30 as=40.8p ad=40.8p ps=240.68u pd=240.68u

* switch drive, gated by GEAR
XMpna1 UPGATE UP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpna2 UPGATE GEAR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnna1 UPGATE UP NAND_MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnna2 NAND_MID GEAR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpno1 NOR_MID DNB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpno2 DNGATE GEARB NOR_MID VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnno1 DNGATE DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnno2 DNGATE GEARB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummy gate loads on UPB and DN, so the pfd's outputs see equal loads
XMpdumu VDD UPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMndumu VSS UPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdumd VDD DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMndumd VSS DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* parked inner nodes
* While GEAR is low, PX is held at VSS and NX at VDD, which reverses the gate
* voltage of both output switches.
XMnpark PX GEARB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMppark NX GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output switches
* The PMOS switch leaks from its n-well into VCTRL in proportion to its width
* (about 65 pA/um at 125 C), so it is held to 6 um for the 1 nA budget.
XMpup VCTRL UPGATE PX VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMndn VCTRL DNGATE NX VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
Cw_vctrl VCTRL VSS 4f
Cw_vbp VBP VSS 10f
Cw_vbn VBN VSS 10f
Cw_px PX VSS 5f
Cw_nx NX VSS 5f
.ends cp_wide
