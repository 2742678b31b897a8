* robgear wide-gear charge pump, 15 x cp_main, switched by GEAR
.subckt cp_wide VDD VSS UP UPB DN DNB IB_CP GEAR GEARB VCTRL

* PMOS bias, 7.2 uA while GEAR is high
* 23 of cp_main's 40 diode fingers. This drain sits far above the diode's, so
* the branch carries about 25 % more than the finger ratio.
* IB_CP is cp_main's diode node, and we only tap its gate voltage here. A second
* diode on the same pin would take half of the 10 uA from cp_main.
XMnbias BIAS_TAIL IB_CP VSS VSS sg13_lv_nmos w=23u l=4u ng=23 as=7.82p ad=7.82p ps=46.68u pd=46.68u
XMnben VBPW GEAR BIAS_TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpbd VBPW VBPW VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpbpark VBPW GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS bias, 7.2 uA
* 0.4 um length on the bias and the legs keeps the 112.5 uA legs small. The
* 3.8 um mirror evens out the sink and source currents.
XMpbn VBNW VBPW VDD VDD sg13_lv_pmos w=3.8u l=0.4u ng=2 as=1.292p ad=1.292p ps=8.28u pd=8.28u
XMnbd VBNW VBNW VSS VSS sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnbpark VBNW GEARB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* With GEAR low the bias lines sit at the rails, which parks every leg.
XMngn0 VBNW VSS GN0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn0 VBNW M0B GN0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff0 GN0 M0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngn1 VBNW VSS GN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn1 VBNW M1B GN1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff1 GN1 M1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngn2 VBNW VSS GN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn2 VBNW M2B GN2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff2 GN2 M2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngn3 VBNW VDD GN3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgn3 VBNW M3B GN3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnoff3 GN3 M3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp0 VBPW VSS GP0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp0 VBPW M0B GP0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff0 GP0 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp1 VBPW VSS GP1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp1 VBPW M1B GP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff1 GP1 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp2 VBPW VSS GP2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp2 VBPW M2B GP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff2 GP2 VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMngp3 VBPW VDD GP3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpgp3 VBPW M3B GP3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpoff3 GP3 VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink legs, 1 2 4 8 units of 11.25 uA
* A unit is 1.5x (sink) or 1.56x (source) its diode's width, not 2x, because the
* legs run at a higher drain-source voltage than the diodes.
XMnsk0 SINK GN0 VSS VSS sg13_lv_nmos w=3u l=0.4u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMnsk1 SINK GN1 VSS VSS sg13_lv_nmos w=6u l=0.4u ng=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMnsk2 SINK GN2 VSS VSS sg13_lv_nmos w=12u l=0.4u ng=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMnsk3 SINK GN3 VSS VSS sg13_lv_nmos w=24u l=0.4u ng=16 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* source legs
XMpsr0 SOURCE GP0 VDD VDD sg13_lv_pmos w=6.25u l=0.4u ng=4 as=2.125p ad=2.125p ps=13.18u pd=13.18u
XMpsr1 SOURCE GP1 VDD VDD sg13_lv_pmos w=12.5u l=0.4u ng=8 as=4.25p ad=4.25p ps=25.68u pd=25.68u
XMpsr2 SOURCE GP2 VDD VDD sg13_lv_pmos w=25u l=0.4u ng=16 as=8.5p ad=8.5p ps=50.68u pd=50.68u
XMpsr3 SOURCE GP3 VDD VDD sg13_lv_pmos w=50u l=0.4u ng=32 as=17p ad=17p ps=100.68u pd=100.68u

* switch drive, gates parked at the rails while GEAR is low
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

* While parked, the inner nodes are pulled to the opposite rails, so the output
* switches see a reverse gate-source voltage and leak under 1 nA at 125 C.
XMnspark SOURCE GEARB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpspark SINK GEAR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output switches, 0.08 V (NMOS) and 0.16 V (PMOS) drop at 112.5 uA
XMpup VCTRL UPGATE SOURCE VDD sg13_lv_pmos w=10u l=0.2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMndn VCTRL DNGATE SINK VSS sg13_lv_nmos w=5u l=0.2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

Cw_vctrl VCTRL VSS 4f
Cw_source SOURCE VSS 5f
Cw_sink SINK VSS 5f
.ends cp_wide
