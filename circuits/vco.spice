* vco: three-stage NMOS-starved ring, band and fine legs in proportion

.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 IB_VCO P1 P2 P3

* unit reference
* The unit current is the constant-gm input (PTAT) plus a Vth/R part (CTAT),
* mixed so that the ring's frequency at a given code moves by 8 % or less
* from -40 to 125 C. IB_VCO alone moves 2:1 over the corners and the bands
* cannot span that. Every mirror uses one finger width, because this PDK's
* threshold moves with finger width.
XMI0   IB_VCO IB_VCO VSS VSS sg13_lv_nmos w=10u  l=4u ng=5  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
* 49 uA at tt, long L keeps the supply push of PR's swing small
XMI1   PR     IB_VCO VSS VSS sg13_lv_nmos w=46u  l=4u ng=23 as=15.64p ad=15.64p ps=92.68u pd=92.68u
* about two band-leg units, 1.5 um fingers as in the legs
XMR    PR     PR     VDD VDD sg13_lv_pmos w=31.5u l=1u ng=21 as=10.71p ad=10.71p ps=63.68u pd=63.68u
* Vth/R part: GA sits at the weak-inversion Vgs of XMG1 (0.24 V at tt), so
* XRG (4.7 kOhm) carries about 50 uA into PR
XMG1   GB     GA     VSS VSS sg13_lv_nmos w=20u  l=2u ng=10 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
XMG2   PR     GB     GA  VSS sg13_lv_nmos w=40u  l=1u ng=10 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
XRG    GA     VSS    VSS rppd w=0.5u l=9u b=0
* about 5 uA from PR keeps XMG1 in weak inversion; the constant-gm part starts the loop
XMG3   GB     PR     VDD VDD sg13_lv_pmos w=1.5u l=1u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* leg bias filter
* 400 kOhm and 59 pF of cmim put the corner at 6.8 kHz. The leg gates leak
* about 60 pA/um2 at ff and 125 C, so a larger resistor would shift the leg
* bias by several mV, and a MOS capacitor would leak far more.
XRF    PR     PF     VSS rppd w=0.5u l=770u b=0
XCF1   PF     VDD    cap_cmim w=140u l=140u
XCF2   PF     VDD    cap_cmim w=140u l=140u

* start-up bypass
* At power-up TM is low and the transmission gate shorts XRF, so PF follows
* PR within a few tenths of a us. XMT1 charges XMT2 (2 pF) from the reference
* and opens the gate 2.6 to 3.1 us after the supply ramp. In the DC operating
* point TM is at VDD.
XMT1   TM     PR     VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMT2   VSS    TM     VSS VSS sg13_lv_nmos w=20u  l=10u ng=2 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
XMT3   TMB    TM     VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMT4   TMB    TM     VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMBP   PF     TM     PR  VDD sg13_lv_pmos w=16u  l=0.13u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMBN   PF     TMB    PR  VSS sg13_lv_nmos w=8u   l=0.13u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* band legs and fine legs
* Each band bit switches a band leg (PF, 16.5 um/1 um a unit, 51 uA at tt)
* and a fine leg (NF, 6 um/1 um a unit, 6 to 14 uA over the window at tt)
* through one switch, so the fine current stays a fixed share of the band
* current at every code. The floor has 5 band units and 7.5 fine units: the
* extra fine units widen the low bands, whose ring gain is lowest. The
* switches are 8 um a unit.
* Headroom at ss, -40 C, 1.14 V, band 31, VCTRL 0.75 V: legs VSD 0.41 V
* against VDSAT 0.21 V, switch drop 0.21 V, NSUM 0.52 V.
XML0   NL0    PF     VDD VDD sg13_lv_pmos w=79.5u  l=1u ng=53  as=27.03p ad=27.03p ps=159.7u pd=159.7u
XFL0   NL0    NF     VDD VDD sg13_lv_pmos w=45u    l=1u ng=30  as=15.3p  ad=15.3p  ps=90.68u pd=90.68u
XMS0   NSUM   VSS    NL0 VDD sg13_lv_pmos w=40u    l=0.13u ng=10 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
XML1   NL1    PF     VDD VDD sg13_lv_pmos w=16.5u  l=1u ng=11  as=5.61p  ad=5.61p  ps=33.68u pd=33.68u
XFL1   NL1    NF     VDD VDD sg13_lv_pmos w=6u     l=1u ng=4   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMS1   NSUM   BB0    NL1 VDD sg13_lv_pmos w=8u     l=0.13u ng=2  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XML2   NL2    PF     VDD VDD sg13_lv_pmos w=31.5u  l=1u ng=21  as=10.71p ad=10.71p ps=63.68u pd=63.68u
XFL2   NL2    NF     VDD VDD sg13_lv_pmos w=12u    l=1u ng=8   as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMS2   NSUM   BB1    NL2 VDD sg13_lv_pmos w=16u    l=0.13u ng=4  as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
XML3   NL3    PF     VDD VDD sg13_lv_pmos w=64.5u  l=1u ng=43  as=21.93p ad=21.93p ps=129.7u pd=129.7u
XFL3   NL3    NF     VDD VDD sg13_lv_pmos w=24u    l=1u ng=16  as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMS3   NSUM   BB2    NL3 VDD sg13_lv_pmos w=32u    l=0.13u ng=8  as=10.88p ad=10.88p ps=64.68u pd=64.68u
XML4   NL4    PF     VDD VDD sg13_lv_pmos w=127.5u l=1u ng=85  as=43.35p ad=43.35p ps=255.7u pd=255.7u
XFL4   NL4    NF     VDD VDD sg13_lv_pmos w=48u    l=1u ng=32  as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMS4   NSUM   BB3    NL4 VDD sg13_lv_pmos w=64u    l=0.13u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XML5   NL5    PF     VDD VDD sg13_lv_pmos w=256.5u l=1u ng=171 as=87.21p ad=87.21p ps=513.7u pd=513.7u
XFL5   NL5    NF     VDD VDD sg13_lv_pmos w=96u    l=1u ng=64  as=32.64p ad=32.64p ps=192.7u pd=192.7u
XMS5   NSUM   BB4    NL5 VDD sg13_lv_pmos w=128u   l=0.13u ng=32 as=43.52p ad=43.52p ps=256.7u pd=256.7u

* band code inverters
XIB0 VDD VSS B0 BB0 vco_inv
XIB1 VDD VSS B1 BB1 vco_inv
XIB2 VDD VSS B2 BB2 vco_inv
XIB3 VDD VSS B3 BB3 vco_inv
XIB4 VDD VSS B4 BB4 vco_inv

* fine path
* Wide NMOS over 1.8 kOhm, about 0.36 mA/V at tt, into a 12-unit diode: the
* legs take 3.2 times its current at band 31 and 0.6 times at band 0, and
* Kvco/f_out is 0.31 to 0.35 per volt at every band at tt.
XFM1   NF     VCTRL  SF  VSS sg13_lv_nmos w=40u l=1u ng=10 as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
XFR1   SF     VSS    VSS rppd w=1u l=6.77u b=0
XFM2   NF     NF     VDD VDD sg13_lv_pmos w=72u l=1u ng=48 as=24.48p ad=24.48p ps=144.7u pd=144.7u

* current sum, the size of one stage tail (mirror gain 1)
XMD    NSUM   NSUM   VSS VSS sg13_lv_nmos w=244u l=1u ng=61 as=82.96p ad=82.96p ps=488.7u pd=488.7u

* ring
XST1 VDD VSS P3 P1 NSUM vco_stage
XST2 VDD VSS P1 P2 NSUM vco_stage
XST3 VDD VSS P2 P3 NSUM vco_stage

* wire loads
Cw_P1   P1   VSS 10f
Cw_P2   P2   VSS 10f
Cw_P3   P3   VSS 10f
Cw_NSUM NSUM VSS 20f
Cw_PF   PF   VSS 20f
Cw_NF   NF   VSS 20f
Cw_PR   PR   VSS 10f

.ends vco

* starved inverter stage
* The pull-up sets where the next stage trips. At 60 um it still takes a
* ring node down to 0.42 V at band 0, ff, 125 C, 1.26 V, so the buffer
* toggles, while band 31 reaches 1.23 GHz at ss and 1.14 V.
.subckt vco_stage VDD VSS IN OUT BN
XMP    OUT    IN     VDD VDD sg13_lv_pmos w=60u  l=0.26u ng=15 as=20.4p  ad=20.4p  ps=120.7u pd=120.7u
* its gate is most of the node load, about 0.6 pF with the pull-up
XMN    OUT    IN     S   VSS sg13_lv_nmos w=96u  l=0.26u ng=24 as=32.64p ad=32.64p ps=192.7u pd=192.7u
* 244 um/1 um: NSUM stays near 0.5 V at the top band for the legs'
* headroom, and 244 um2 of gate keeps the tail's flicker low
XMT    S      BN     VSS VSS sg13_lv_nmos w=244u l=1u ng=61 as=82.96p ad=82.96p ps=488.7u pd=488.7u
.ends vco_stage

* band code inverter
.subckt vco_inv VDD VSS A Y
XMP    Y      A      VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN    Y      A      VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vco_inv
