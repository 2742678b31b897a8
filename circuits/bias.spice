* bias: constant-gm reference, 10 uA outputs, VHOLD follower and window taps

.subckt bias VDD VSS IB_CP IB_LSI IB_VCO IB_DCC IB_WIN VHOLD VWLO VWHI

* beta-multiplier core, 10 uA a branch
* K = 4, long L on every device for supply rejection
XMN1 VNB VNB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 VPB VNB NR VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 12.8 kOhm sets 10 uA at tt
XRC NR VSS VSS rppd w=1u l=49u b=0
XMP1 VNB VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 VPB VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start-up
* The weak pull-up holds SU high while VNB is below about 0.25 V, so MS1 pulls
* VPB down and VNB up until the core conducts. In operation MS3 holds SU near
* 0 V and MS1 is off with a negative gate-source voltage.
XMS2 SU VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS3 SU VNB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 VPB SU VNB VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output mirrors, 1:1 with the core
* long L gives about 3 MOhm, 1 % from 0.3 to 0.6 V at the pin
XMO1 IB_CP VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO2 IB_LSI VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO3 IB_VCO VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO4 IB_DCC VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMO5 IB_WIN VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* window and hold taps
* 24 units of 12.6 kOhm (4 uA) in all, 199.5 / 160.5 / 24 / 192 um long, for
* 0.784, 0.45 and 0.40 V at 1.2 V. The taps are ratios of VDD and move 5 % with
* the supply. VWHI is 0.745 V at 1.14 V, so HI releases 14 mV above a loop locked
* one band step over VHOLD (0.725 V) even at ff, 125 C, where the hysteresis is
* widest, and 0.824 V at 1.26 V, still under the pump's compliance.
XRD1 VDD VWHI VSS rppd w=0.5u l=199.5u b=0
XRD2 VWHI VREF VSS rppd w=0.5u l=160.5u b=0
XRD3 VREF VWLO VSS rppd w=0.5u l=24u b=0
XRD4 VWLO VSS VSS rppd w=0.5u l=192u b=0

* VHOLD follower
* PMOS pair for the 0.45 V input. The tail (about 290 uA at tt) is sized for
* ss, -40 C, 1.14 V, where the bias current is least: the held 30 pF still
* settles in 0.18 us there.
XMT TAIL VPB VDD VDD sg13_lv_pmos w=128u l=1u ng=16 as=43.52p ad=43.52p ps=256.68u pd=256.68u
XMA NA VREF TAIL VDD sg13_lv_pmos w=65u l=0.25u ng=13 as=22.1p ad=22.1p ps=130.68u pd=130.68u
XMB VHOLD VHOLD TAIL VDD sg13_lv_pmos w=65u l=0.25u ng=13 as=22.1p ad=22.1p ps=130.68u pd=130.68u
* mirror gate sits near the 0.45 V output, so the systematic offset stays small
XMC NA NA VSS VSS sg13_lv_nmos w=20u l=1u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMD VHOLD NA VSS VSS sg13_lv_nmos w=20u l=1u ng=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* wire loads
Cw_IB_CP IB_CP VSS 30f
Cw_IB_LSI IB_LSI VSS 30f
Cw_IB_VCO IB_VCO VSS 30f
Cw_IB_DCC IB_DCC VSS 30f
Cw_IB_WIN IB_WIN VSS 20f
Cw_VHOLD VHOLD VSS 40f
Cw_VWLO VWLO VSS 20f
Cw_VWHI VWHI VSS 20f

.ends bias
