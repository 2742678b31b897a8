* robgear main charge pump, cascoded, current steering
.subckt cp_main VDD VSS UP UPB DN DNB IB_CP VCTRL

* bias input, low-voltage cascode diode
* 40 fingers of 0.25 uA (1u/4u, weak inversion), the legs use the same finger
* The 4 um length lifts IB_CP to about 0.27 V. At 2 um the reference cascode
* was left 50 mV of drain-source voltage at the slow corner.
XMnref REFSRC IB_CP VSS VSS sg13_lv_nmos w=40u l=4u ng=40 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMnrefc IB_CP VBNC REFSRC VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS bias, 1.5 uA through a cascoded replica of the source legs
XMnpb VBP_TAIL IB_CP VSS VSS sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMnpbc VBP VBNC VBP_TAIL VSS sg13_lv_nmos w=1.35u l=0.5u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMppb PBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMppbc VBP VBPC PBP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate biases, about 1.2 uA each
* The long diodes put the leg sources about 0.12 V (NMOS) and 0.19 V (PMOS) from
* their rails at tt, enough to saturate them without eating the window.
XMpbn VBNC VBP VDD VDD sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMnbn VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=7u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnbp VBPC IB_CP VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpbp VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code inverters
XMninv0 M0B VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpinv0 M0B VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMninv1 M1B VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpinv1 M1B VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMninv2 M2B VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpinv2 M2B VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMninv3 M3B VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpinv3 M3B VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leg gate switches
* A code bit passes the bias to its leg or parks the leg's gate at the rail. The
* bits only change with the loop held, so minimum switches are enough.
XMngn0 IB_CP VSS GN0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn0 IB_CP M0B GN0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff0 GN0 M0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngn1 IB_CP VSS GN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn1 IB_CP M1B GN1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff1 GN1 M1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngn2 IB_CP VSS GN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn2 IB_CP M2B GN2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff2 GN2 M2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngn3 IB_CP VDD GN3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn3 IB_CP M3B GN3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff3 GN3 M3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp0 VBP VSS GP0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp0 VBP M0B GP0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff0 GP0 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp1 VBP VSS GP1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp1 VBP M1B GP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff1 GP1 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp2 VBP VSS GP2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp2 VBP M2B GP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff2 GP2 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp3 VBP VDD GP3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp3 VBP M3B GP3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff3 GP3 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink legs, 1 2 4 8 units of 0.75 uA
XMnsk0 SINK GN0 VSS VSS sg13_lv_nmos w=3u l=4u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMnsk1 SINK GN1 VSS VSS sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMnsk2 SINK GN2 VSS VSS sg13_lv_nmos w=12u l=4u ng=12 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMnsk3 SINK GN3 VSS VSS sg13_lv_nmos w=24u l=4u ng=24 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* shared cascode, SINK within 2 mV of REFSRC at 7.5 uA
XMnskc NX VBNC SINK VSS sg13_lv_nmos w=6.5u l=0.5u ng=2 as=2.21p ad=2.21p ps=13.68u pd=13.68u

* source legs, 2u/1u fingers of 0.375 uA
XMpsr0 SOURCE GP0 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpsr1 SOURCE GP1 VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpsr2 SOURCE GP2 VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMpsr3 SOURCE GP3 VDD VDD sg13_lv_pmos w=32u l=1u ng=16 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMpsrc PX VBPC SOURCE VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* steering pairs, a few mV drop at 7.5 uA
XMpup VCTRL UPB PX VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpupd DUMP UP PX VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMndn VCTRL DN NX VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMndnd DUMP DNB NX VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump follower
* A unity-gain 5T amplifier keeps DUMP at VCTRL, so the cascode drains do not
* share charge with VCTRL when a pulse starts. Its 19 uA tail covers a leg held
* off through a long acquisition pulse. The NMOS pair runs in weak inversion to
* follow down to 0.35 V, and the 0.5 pF cap takes each pulse's charge.
XMnft FTAIL IB_CP VSS VSS sg13_lv_nmos w=64u l=4u ng=32 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XMnfi FMIR VCTRL FTAIL VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMnfo DUMP DUMP FTAIL VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMpfm FMIR FMIR VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpfo DUMP FMIR VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCdump DUMP VSS cap_cmim w=18.25u l=18.25u

* wire loads
Cw_vctrl VCTRL VSS 4f
Cw_px PX VSS 2f
Cw_nx NX VSS 2f
Cw_dump DUMP VSS 3f
.ends cp_main
