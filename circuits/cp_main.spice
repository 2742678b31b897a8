* robgear main charge pump, 6.5 uA cascoded, current steering
.subckt cp_main VDD VSS UP UPB DN DNB IB_CP VCTRL

* IB_CP diode
* cp_wide taps this gate, so it is the only diode on the pin.
XMnref IB_CP IB_CP VSS VSS sg13_lv_nmos w=40u l=4u ng=40 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* master current, part IB_CP and part VGS/R
* The constant-gm IB_CP doubles from -40 to 125 C. The second part is the
* gate voltage of a weak-inversion NMOS across 85 kOhm, which falls with
* temperature, so the sum stays within 6.0 to 7.4 uA over every corner and end.
* Both parts are 13/12 of the first sizing (12 fingers, 90 kOhm), for the
* narrow loop's crossover at the slow corner; the fast corner at 125 C, the
* strongest, keeps 0.6 uA under the 8 uA limit.
XMnib VBP IB_CP VSS VSS sg13_lv_nmos w=13u l=4u ng=13 as=4.42p ad=4.42p ps=26.68u pd=26.68u
XMpfd D1 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnvt D1 G1 VSS VSS sg13_lv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMnfol VBP D1 G1 VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRvt G1 VSS VSS rppd w=0.5u l=164u b=0
XCd1 D1 VSS cap_cmim w=5u l=5u

* master PMOS, low-voltage cascode
* 8u/4u keeps the mirror near moderate inversion, so its VSG still has room for
* the cascode at the fast corner and 125 C.
XMpm PM VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpmc VBP VBPC PM VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* PMOS cascode gate
* A diode near the cascode's current density plus 76 kOhm at 2.5 uA sets the
* mirror VSD to 0.15 to 0.3 V. This needs one VSG and the resistor drop, and
* fits at ss, -40 C and 1.14 V.
XMnbp VBPC IB_CP VSS VSS sg13_lv_nmos w=10u l=4u ng=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpbp PB PB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRbp PB VBPC VSS rppd w=0.5u l=150u b=0

* NMOS master, fed 1:1 from the PMOS master
XMpn PN VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpnc VBN VBPC PN VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMnmc VBN VBNC NM VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMnm NM VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascode gate, 47 kOhm puts the mirror drains near 0.17 V
XMpbn VBNC VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRbn VBNC NB VSS rppd w=0.5u l=93u b=0
XMnbn NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* source and sink legs, 1:1 with the masters
XMpsr SOURCE VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpsrc PX VBPC SOURCE VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMnsk SINK VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnskc NX VBNC SINK VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* steering pairs
XMpup VCTRL UPB PX VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpupd DUMP UP PX VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMndn VCTRL DN NX VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMndnd DUMP DNB NX VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump follower
* A unity-gain 5T amplifier holds DUMP at VCTRL, so PX and NX do not share
* charge with VCTRL when a pulse starts. The 15 uA tail covers one leg dumped
* alone through a long acquisition pulse. DUMP stays within 30 mV of VCTRL over
* the window at every corner, and the 0.5 pF cap takes each pulse's charge.
XMnft FTAIL VBN VSS VSS sg13_lv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMnfi FMIR VCTRL FTAIL VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMnfo DUMP DUMP FTAIL VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMpfm FMIR FMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpfo DUMP FMIR VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCdump DUMP VSS cap_cmim w=18.25u l=18.25u

* wire loads
Cw_vctrl VCTRL VSS 4f
Cw_vbp VBP VSS 4f
Cw_vbn VBN VSS 4f
Cw_px PX VSS 2f
Cw_nx NX VSS 2f
Cw_dump DUMP VSS 3f
.ends cp_main
