* vco: three-stage NMOS-starved ring, band and fine legs in proportion

.subckt vco VDD VSS VCTRL B0 B1 B2 B3 B4 IB_VCO P1 P2 P3

* unit reference
* The unit current is the constant-gm input (PTAT) plus a Vth/R part (CTAT).
* The mix leans to PTAT so that the top band at ss and 125 C keeps up with
* -40 C, and band 0 at ff runs no faster hot than cold. Every mirror uses one
* finger width, because this PDK's threshold moves with finger width.
XMI0   IB_VCO IB_VCO VSS VSS sg13_lv_nmos w=10u   l=4u ng=5   as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
* about 60 uA at tt, long L keeps the supply push of PR's swing small
XMI1   PR     IB_VCO VSS VSS sg13_lv_nmos w=56u   l=4u ng=28  as=19.04p ad=19.04p ps=112.7u pd=112.7u
* 21 fingers of 1.5 um as in the legs, degenerated like them
XRR    VDD    SR     VSS     rppd         w=1.909u l=7.4u b=0
XMR    PR     PR     SR  VDD sg13_lv_pmos w=31.5u l=1u ng=21  as=10.71p ad=10.71p ps=63.68u pd=63.68u
* Vth/R part: GA sits at the weak-inversion Vgs of XMG1 (0.24 V at tt), so
* XRG (5.6 kOhm) carries about 42 uA into PR
XMG1   GB     GA     VSS VSS sg13_lv_nmos w=20u   l=2u ng=10  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
XMG2   PR     GB     GA  VSS sg13_lv_nmos w=40u   l=1u ng=10  as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
XRG    GA     VSS    VSS     rppd         w=0.5u  l=11u b=0
* about 5 uA from PR keeps XMG1 in weak inversion; the constant-gm part starts the loop
XRG3   VDD    SG     VSS     rppd         w=0.5u  l=40.7u b=0
XMG3   GB     PR     SG  VDD sg13_lv_pmos w=1.5u  l=1u ng=1   as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* leg bias filter
* 800 kOhm and 59 pF of cmim put the corner at 3.4 kHz, which keeps the
* resistor's own noise under 0.8 ps. The leg gates leak about 60 pA/um2 at ff
* and 125 C, which already puts PF 5 mV above PR at 1.26 V, so a larger
* resistor would shift the leg bias further, and a MOS capacitor would leak
* far more. The 59 pF is eight 70 um squares: the kit's cmim cell stops at
* 8 pF and a MIM plate at 5625 um2.
XRF    PR     PF     VSS     rppd         w=0.5u  l=1540u b=0
XCF1   PF     VDD            cap_cmim     w=70u   l=70u
XCF2   PF     VDD            cap_cmim     w=70u   l=70u
XCF3   PF     VDD            cap_cmim     w=70u   l=70u
XCF4   PF     VDD            cap_cmim     w=70u   l=70u
XCF5   PF     VDD            cap_cmim     w=70u   l=70u
XCF6   PF     VDD            cap_cmim     w=70u   l=70u
XCF7   PF     VDD            cap_cmim     w=70u   l=70u
XCF8   PF     VDD            cap_cmim     w=70u   l=70u

* start-up bypass
* At power-up TM is low and the transmission gate shorts XRF, so PF follows
* PR within a few tenths of a us. XMT1 charges XMT2 (2 pF) from the reference
* and opens the gate about 3 us after the supply ramp. XRT1 keeps that time
* what it was before the reference was degenerated. In the DC operating point
* TM is at VDD.
XRT1   VDD    ST     VSS     rppd         w=0.5u  l=408u b=0
XMT1   TM     PR     ST  VDD sg13_lv_pmos w=1.5u  l=10u   ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMT2   VSS    TM     VSS VSS sg13_lv_nmos w=20u   l=10u   ng=2 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XMT3   TMB    TM     VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMT4   TMB    TM     VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMBP   PF     TM     PR  VDD sg13_lv_pmos w=16u   l=0.13u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMBN   PF     TMB    PR  VSS sg13_lv_nmos w=8u    l=0.13u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* band legs and fine legs
* Each band bit switches a band leg (PF, 11 fingers of 1.5 um/1 um a unit,
* 55 uA at tt) and a fine leg (NF, 8 fingers a unit, 4 to 15 uA over the
* window at tt) through one switch, so the fine current stays a fixed share
* of the band current at every code. Every leg has its own rppd in the
* source, 2 kOhm for 11 fingers, about 0.1 V at tt, against the legs'
* flicker on NSUM.
* The weights in band fingers are 34 (floor), 10, 21, 43, 90 and 190. The
* floor was 53 on the schematic. Extracted, band 0 at the window bottom ran at
* 0.53 GHz at -40 C, 1.26 V (the drawing's junctions are smaller than the
* schematic's), so it went to 40, and at ss with bcs passives still at 0.511
* GHz there, so it is now 34 (0.486 GHz). Each cut raises the low bands' Kvco
* against their frequency. The two upper bits carry more than binary (88 and
* 176), which speeds the top band at ss and 1.14 V, where the ring is slowest,
* and costs only overlap that the middle bands have to spare. The fine floor
* (7.5 units, 60 fingers) widens the low bands, whose ring gain is lowest. It
* was not cut with the band floor, because band 0 overlaps band 1 by only
* 11.5 % at ss, bcs, 125 C, 1.14 V (4.9 % with 7 units). The switches are
* 8 um for 11 band fingers.
* Headroom at ss, -40 C, 1.14 V, band 31, VCTRL at the window top: legs VSD
* 0.31 V against a VDSAT of 0.21 V, switch drop 0.21 V, NSUM 0.52 V.
XRB0   VDD    SB0    VSS     rppd         w=3.091u  l=7.4u b=0
XML0   NL0    PF     SB0 VDD sg13_lv_pmos w=51u    l=1u    ng=34  as=17.34p ad=17.34p ps=102.7u pd=102.7u
XRL0   VDD    SL0    VSS     rppd         w=7.5u    l=13.6u b=0
XFL0   NL0    NF     SL0 VDD sg13_lv_pmos w=90u    l=1u    ng=60  as=30.6p  ad=30.6p  ps=180.7u pd=180.7u
XMS0   NSUM   VSS    NL0 VDD sg13_lv_pmos w=40u    l=0.13u ng=10  as=13.6p  ad=13.6p  ps=80.68u pd=80.68u
* one finger short of a unit, for the overlap of band 0 at ss with low resistors
XRB1   VDD    SB1    VSS     rppd         w=0.9091u l=7.4u b=0
XML1   NL1    PF     SB1 VDD sg13_lv_pmos w=15u    l=1u    ng=10  as=5.1p   ad=5.1p   ps=30.68u pd=30.68u
XRL1   VDD    SL1    VSS     rppd         w=1u      l=13.6u b=0
XFL1   NL1    NF     SL1 VDD sg13_lv_pmos w=12u    l=1u    ng=8   as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMS1   NSUM   BB0    NL1 VDD sg13_lv_pmos w=8u     l=0.13u ng=2   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XRB2   VDD    SB2    VSS     rppd         w=1.909u  l=7.4u b=0
XML2   NL2    PF     SB2 VDD sg13_lv_pmos w=31.5u  l=1u    ng=21  as=10.71p ad=10.71p ps=63.68u pd=63.68u
XRL2   VDD    SL2    VSS     rppd         w=2u      l=13.6u b=0
XFL2   NL2    NF     SL2 VDD sg13_lv_pmos w=24u    l=1u    ng=16  as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMS2   NSUM   BB1    NL2 VDD sg13_lv_pmos w=16u    l=0.13u ng=4   as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
XRB3   VDD    SB3    VSS     rppd         w=3.909u  l=7.4u b=0
XML3   NL3    PF     SB3 VDD sg13_lv_pmos w=64.5u  l=1u    ng=43  as=21.93p ad=21.93p ps=129.7u pd=129.7u
XRL3   VDD    SL3    VSS     rppd         w=4u      l=13.6u b=0
XFL3   NL3    NF     SL3 VDD sg13_lv_pmos w=48u    l=1u    ng=32  as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMS3   NSUM   BB2    NL3 VDD sg13_lv_pmos w=32u    l=0.13u ng=8   as=10.88p ad=10.88p ps=64.68u pd=64.68u
XRB4   VDD    SB4    VSS     rppd         w=8.182u  l=7.4u b=0
XML4   NL4    PF     SB4 VDD sg13_lv_pmos w=135u   l=1u    ng=90  as=45.9p  ad=45.9p  ps=270.7u pd=270.7u
XRL4   VDD    SL4    VSS     rppd         w=8.5u    l=13.6u b=0
XFL4   NL4    NF     SL4 VDD sg13_lv_pmos w=102u   l=1u    ng=68  as=34.68p ad=34.68p ps=204.7u pd=204.7u
XMS4   NSUM   BB3    NL4 VDD sg13_lv_pmos w=64u    l=0.13u ng=16  as=21.76p ad=21.76p ps=128.7u pd=128.7u
XRB5   VDD    SB5    VSS     rppd         w=17.27u  l=7.4u b=0
XML5   NL5    PF     SB5 VDD sg13_lv_pmos w=285u   l=1u    ng=190 as=96.9p  ad=96.9p  ps=570.7u pd=570.7u
XRL5   VDD    SL5    VSS     rppd         w=17.75u  l=13.6u b=0
XFL5   NL5    NF     SL5 VDD sg13_lv_pmos w=213u   l=1u    ng=142 as=72.42p ad=72.42p ps=426.7u pd=426.7u
XMS5   NSUM   BB4    NL5 VDD sg13_lv_pmos w=128u   l=0.13u ng=32  as=43.52p ad=43.52p ps=256.7u pd=256.7u

* band code inverters
XIB0 VDD VSS B0 BB0 vco_inv
XIB1 VDD VSS B1 BB1 vco_inv
XIB2 VDD VSS B2 BB2 vco_inv
XIB3 VDD VSS B3 BB3 vco_inv
XIB4 VDD VSS B4 BB4 vco_inv

* fine path
* Wide NMOS over 880 Ohm, about 0.7 mA/V at tt, into a 48-unit diode: the
* legs take 1.7 times its current at band 31 and 0.3 times at band 0. The
* large diode at this low mirror gain, degenerated by XFR2 as the legs are,
* keeps its flicker in the legs small.
* XFM1 stays in saturation only while NF is above VCTRL less its threshold.
* With a 24-unit diode NF fell to 0.45 V at the slow window top (ss, 125 C,
* 1.14 V), XFM1 left saturation from 0.7 V and the kept band's Kvco fell by a
* third there. Twice the diode and fine-leg fingers at half the current a
* finger, and half the source resistance, hold NF at 0.58 V there and Kvco
* within 10 % of mid-window to the top (schematic, band 23).
* L = 0.5 um lowers XFM1's threshold, which lifts its gain at the window bottom
* at slow by 7 %, and halves its gate load on VCTRL.
XFM1   NF     VCTRL  SF  VSS sg13_lv_nmos w=80u   l=0.5u ng=20 as=27.2p ad=27.2p ps=161.4u pd=161.4u
XFR1   SF     VSS    VSS     rppd         w=1u    l=3.385u b=0
XFR2   VDD    SD     VSS     rppd         w=24u   l=13.6u b=0
XFM2   NF     NF     SD  VDD sg13_lv_pmos w=288u  l=1u ng=192 as=97.92p ad=97.92p ps=576.7u pd=576.7u

* current sum
* Three 732 um/1 um devices in series have the W/L of one stage tail
* (244 um/1 um) and nine times its gate area against flicker on NSUM. The
* stack's body effect raises the tails' current by under 1 %.
XMD    NSUM   NSUM   ND  VSS sg13_lv_nmos w=732u  l=1u ng=183 as=248.9p ad=248.9p ps=1465u pd=1465u
XMD2   ND     NSUM   ND3 VSS sg13_lv_nmos w=732u  l=1u ng=183 as=248.9p ad=248.9p ps=1465u pd=1465u
XMD3   ND3    NSUM   VSS VSS sg13_lv_nmos w=732u  l=1u ng=183 as=248.9p ad=248.9p ps=1465u pd=1465u

* ring
XST1 VDD VSS P3 P1 NSUM vco_stage
XST2 VDD VSS P1 P2 NSUM vco_stage
XST3 VDD VSS P2 P3 NSUM vco_stage

.ends vco

* starved inverter stage
* The pull-up sets where the next stage trips. At 48 um a ring node at band 0
* falls to about 0.2 V at ff, 125 C, 1.26 V. A wider pull-up does not speed
* the top band, because its gate adds as much load as it adds drive.
.subckt vco_stage VDD VSS IN OUT BN
XMP    OUT    IN     VDD VDD sg13_lv_pmos w=48u  l=0.26u ng=12 as=16.32p ad=16.32p ps=96.68u pd=96.68u
* its gate is most of the node load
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
