* vco: three-stage NMOS-starved ring, binary PMOS band legs and a V-to-I fine path

.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 IB_VCO P1 P2 P3

* bias input and unit reference
* Every mirror here is built from fingers of one width, because the threshold of
* this PDK moves with finger width and a mixed mirror misses its ratio.
* 10 uA in, 2 um fingers at long L for matching, 12:5 gives the 24 uA unit
XMI0 IB_VCO IB_VCO VSS VSS sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1 PR IB_VCO VSS VSS sg13_lv_nmos w=24u l=1u ng=12 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* one leg finger
XMR PR PR VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band bias filter
* 500 kOhm and about 11 pF put the corner near 30 kHz, far below the loop
* bandwidth, so the reference noise never reaches the legs. The two PMOS diodes
* short the resistor while the gate is a threshold away from its final value.
XRF PR PF VSS rppd w=0.5u l=960u b=0
XMB1 PR PR PF VDD sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 PF PF PR VDD sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1000 um2 of gate
XMCF VDD PF VDD VDD sg13_lv_pmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

* floor current
* About 4 uA keeps band 0 running when the fine path is off (cold slow corner).
XML0 NSUM PF VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band legs, 1 um fingers of 24 uA, 2x min length for flicker
* The switches sit on the drain side and have one finger per leg finger, so every
* leg sees the same drop.
XML1 NL1 PF VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 NSUM BB0 NL1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 NL2 PF VDD VDD sg13_lv_pmos w=2u l=0.26u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 NSUM BB1 NL2 VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML3 NL3 PF VDD VDD sg13_lv_pmos w=4u l=0.26u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3 NSUM BB2 NL3 VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML4 NL4 PF VDD VDD sg13_lv_pmos w=8u l=0.26u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS4 NSUM BB3 NL4 VDD sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XML5 NL5 PF VDD VDD sg13_lv_pmos w=16u l=0.26u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMS5 NSUM BB4 NL5 VDD sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* band code inverters
XIB0 VDD VSS B0 BB0 vco_inv
XIB1 VDD VSS B1 BB1 vco_inv
XIB2 VDD VSS B2 BB2 vco_inv
XIB3 VDD VSS B3 BB3 vco_inv
XIB4 VDD VSS B4 BB4 vco_inv

* fine path
* A wide NMOS over 17 kOhm gives about 55 uA/V, mirrored 8:25 into the sum, so
* a band spans about two steps over the window at tt.
XMV NV VCTRL SV VSS sg13_lv_nmos w=12u l=0.26u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRV SV VSS VSS rppd w=0.5u l=32u b=0
XMF NV NV VDD VDD sg13_lv_pmos w=8u l=0.26u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMF2 NSUM NV VDD VDD sg13_lv_pmos w=25u l=0.26u ng=25 as=8.5p ad=8.5p ps=50.68u pd=50.68u

* current sum
* 3 um fingers, 8 here against 20 in each stage
XMD NSUM NSUM VSS VSS sg13_lv_nmos w=24u l=0.26u ng=8 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* about 1 pF against the ring's kickback
XMCN VSS NSUM VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ring
XST1 VDD VSS P3 P1 NSUM vco_stage
XST2 VDD VSS P1 P2 NSUM vco_stage
XST3 VDD VSS P2 P3 NSUM vco_stage

* wire loads
Cw_P1 P1 VSS 5f
Cw_P2 P2 VSS 5f
Cw_P3 P3 VSS 8f
Cw_NSUM NSUM VSS 10f
Cw_PF PF VSS 10f

.ends vco

* starved inverter stage
.subckt vco_stage VDD VSS IN OUT BN
* wide pull-up, so the rising edge follows the input and not the load
XMP OUT IN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMN OUT IN S VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 2.5 times the sum current
XMS S BN VSS VSS sg13_lv_nmos w=60u l=0.26u ng=20 as=20.4p ad=20.4p ps=120.68u pd=120.68u
* 180 fF sets about 1.5 mW at 1 GHz and keeps the wire loads a small share
XCL OUT VSS cap_cmim w=11u l=11u
.ends vco_stage

* band code inverter
.subckt vco_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vco_inv
