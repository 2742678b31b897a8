* robgear loop filter: R + C1 series, C2 shunt, gear and hold switches
.subckt lf VDD VSS VCTRL GEAR GEARB HOLD VHOLD

* R = 38 kOhm, four 9.5 kOhm segments (257 ohm/um at 1 um width, plus heads)
XRz1 VCTRL RZ1 VSS rppd w=1u l=36.7u b=0
XRz2 RZ1 RZ2 VSS rppd w=1u l=36.7u b=0
XRz3 RZ2 RZ3 VSS rppd w=1u l=36.7u b=0
XRz4 RZ3 N1 VSS rppd w=1u l=36.7u b=0

* C1 = 28 pF, four 7 pF plates
XC11 N1 VSS cap_cmim w=68.25u l=68.25u
XC12 N1 VSS cap_cmim w=68.25u l=68.25u
XC13 N1 VSS cap_cmim w=68.25u l=68.25u
XC14 N1 VSS cap_cmim w=68.25u l=68.25u

* C2 = 0.95 pF
XC2 VCTRL VSS cap_cmim w=25.1u l=25.1u

* wide gear: R/3 less the gate's on-resistance across R
* The gate is about 0.8 kOhm at tt (0.6 to 1.2 kOhm over corners at 0.6 V), so the
* resistor is 11.9 kOhm and the shunt stays within 3 % of R/3.
XMngear VCTRL GEAR WIDE1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMpgear VCTRL GEARB WIDE1 VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRw1 WIDE1 RW1 VSS rppd w=1u l=22.8u b=0
XRw2 RW1 N1 VSS rppd w=1u l=22.8u b=0

* hold, 0.4 to 0.7 kOhm to VHOLD from each node
XMnhinv HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMphinv HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnhv VCTRL HOLD VHOLD VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMphv VCTRL HOLDB VHOLD VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMnh1 N1 HOLD VHOLD VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMph1 N1 HOLDB VHOLD VDD sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* wire loads
Cw_vctrl VCTRL VSS 5f
Cw_n1 N1 VSS 5f
.ends lf
