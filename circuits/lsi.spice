* lsi: lock-status indicator, UP/DN activity integrated on C_A and judged by a Schmitt trigger

.subckt lsi VDD VSS UP DN IB_LSI CLR FRC FRCV GEAR GEARB VA ACQ

* bias mirror, 20 units of 0.5 uA
* The NMOS devices are drawn in 0.5 um fingers so the single-finger leak sees the
* same narrow-width threshold as the diode. L = 4 um keeps the leak's rise with VA
* (DIBL) near 7 % across the Schmitt window.
XMNB IB_LSI IB_LSI VSS VSS sg13_lv_nmos w=10u l=4u ng=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNP CLAMPG IB_LSI VSS VSS sg13_lv_nmos w=10u l=4u ng=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 0.13 V below PBIAS, sets the clamp about 0.18 V under VDD
XRCL PBIAS CLAMPG VSS rppd w=0.5u l=23u b=0

* 10 uA charge source, steered
* The off branch dumps into VSS through a narrow PMOS, which parks the source node
* near 0.7 V inside the Schmitt window. The charge shared on each switch edge then
* stays small against the 2 fC of a lock pulse.
XMPC SRC PBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPS VA NOR SRC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU VSS OR SRC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* 0.5 uA leak, one unit of the bias mirror
XMNS VA IB_LSI VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* C_A, 0.5 pF
* The attack must beat the narrow loop at the fast corner, where Kvco is highest.
XCA VA VSS cap_cmim w=18.3u l=18.3u

* clear
XMNC VA CLR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clamp, a replica of XMPD
* Enabled by ACQ only, so its subthreshold tail cannot hold VA below V_H while
* the indicator is still deciding. After the trip it bounds VA and the decay.
XMPK CLAMPN CLAMPG VA VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNK CLAMPN ACQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UP or DN
* wide series PMOS so NOR rises as fast as it falls and pulse widths survive
XMP1 NORM UP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 NOR DN NORM VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 NOR UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 NOR DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOR NOR OR VDD VSS lsi_inv

* Schmitt trigger on VA
* XMS5 and XMS6 set the thresholds near 0.75 VDD and 0.3 VDD. Long channels keep
* the crossover current small while VA creeps through the window.
XMS1 SY VA VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 SO VA SY VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 SO VA SX VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 SX VA VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS5 VDD SO SX VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMS6 VSS SO SY VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XACQ SO ACQ VDD VSS lsi_inv

* force multiplexer
XFRCB FRC FRCB VDD VSS lsi_inv
XNA1 ACQ FRCB SELA VDD VSS lsi_nand2
XNA2 FRCV FRC SELF VDD VSS lsi_nand2
XNA3 SELA SELF SEL VDD VSS lsi_nand2

* complementary drivers
* A pass gate matches the extra inverter of the GEAR side, and the weak
* cross-coupled pair pulls both driver inputs to cross together.
XGI SEL GIN VDD VSS lsi_inv
XTGN SEL VDD GBIN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTGP SEL VSS GBIN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKA GIN GBIN VDD VSS lsi_keeper
XKB GBIN GIN VDD VSS lsi_keeper
* 3/1.5 um drivers, about 40 fF of gate and wire each
XMPG GEAR GIN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNG GEAR GIN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB GEARB GBIN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB2 GEARB GBIN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
Cw_VA VA VSS 4f
Cw_SRC SRC VSS 1f
Cw_ACQ ACQ VSS 4f
Cw_GEAR GEAR VSS 8f
Cw_GEARB GEARB VSS 8f

.ends lsi

.subckt lsi_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lsi_inv

.subckt lsi_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA Y A MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB MID B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lsi_nand2

.subckt lsi_keeper A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lsi_keeper
