* div5to10: programmable divide-by-M counter, M = 5..10

.subckt div5to10_inv VDD VSS A Y
* small P:N 2:1, fanout of one or two gates
XMp Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMn Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends div5to10_inv

.subckt div5to10_nand2 VDD VSS A B Y
* stacked NMOS at twice the inverter width
XMpa Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpb Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMna Y A x VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMnb x B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends div5to10_nand2

.subckt div5to10_nand3 VDD VSS A B C Y
* stacked NMOS at three times the inverter width
XMpa Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpb Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMpc Y C VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMna Y A x1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMnb x1 B x2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMnc x2 C VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends div5to10_nand3

.subckt div5to10_nor2 VDD VSS A B Y
* stacked PMOS at twice the inverter width
XMpa x A VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMpb Y B x VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMna Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMnb Y B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends div5to10_nor2

.subckt div5to10_nor3 VDD VSS A B C Y
* stacked PMOS at three times the inverter width
XMpa x1 A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpb x2 B x1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMpc Y C x2 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMna Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMnb Y B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMnc Y C VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends div5to10_nor3

.subckt div5to10_aoi22 VDD VSS A1 A2 B1 B2 Y
* two-high stacks at twice the inverter width
XMpa1 x A1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMpa2 x A2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMpb1 Y B1 x VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMpb2 Y B2 x VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMna1 Y A1 xa VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMna2 xa A2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMnb1 Y B1 xb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMnb2 xb B2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends div5to10_aoi22

* Static master-slave flip-flop, rising edge of CKP, cleared by CLRB = 0. Pass gates at
* 0.6u keep the clock load near 4 fF a phase, keepers at 0.3u are easily overdriven.
.subckt div5to10_dff VDD VSS D CKP CKN CLRB CLR Q QB
* master, open while CKP is low
XMt1n D CKN m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt1p D CKP m1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmpa mb m1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMmpb mb CLRB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMmna mb m1 mx VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMmnb mx CLRB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMmfp1 mf1 mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmfp2 m1 CKN mf1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmfn2 m1 CKP mf2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmfn1 mf2 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave, open while CKP is high
XMt2n mb CKP s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt2p mb CKN s1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMspa sx s1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMspb Q CLR sx VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMsna Q s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsnb Q CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsfp1 sf1 Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsfp2 s1 CKP sf1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsfn2 s1 CKN sf2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsfn1 sf2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMqp QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqn QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends div5to10_dff

* the same flip-flop with a set in place of the clear, its slave node S1 brought out
* and the slave's pass gate width wt a parameter, for the FB flop
.subckt div5to10_dffs VDD VSS D CKP CKN SET SETB Q QB S1 wt=0.6u
* master, open while CKP is low
XMt1n D CKN m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt1p D CKP m1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMmpa mx m1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMmpb mb SET mx VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMmna mb m1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMmnb mb SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMmfp1 mf1 mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmfp2 m1 CKN mf1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmfn2 m1 CKP mf2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMmfn1 mf2 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave, open while CKP is high
XMt2n mb CKP S1 VSS sg13_lv_nmos w={wt} l=0.13u ng=1 as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
XMt2p mb CKN S1 VDD sg13_lv_pmos w={wt} l=0.13u ng=1 as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
XMspa Q S1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMspb Q SETB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMsna Q S1 sx VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMsnb sx SETB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMsfp1 sf1 Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsfp2 S1 CKP sf1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsfn2 S1 CKN sf2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsfn1 sf2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMqp QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqn QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends div5to10_dffs

.subckt div5to10 VDD VSS CK CKB M0 M1 M2 M3 RSTB FB

* clock phases, 1u/2u for the 6 flip-flops and 4 fF of wire
XMc1p ckn CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc1n ckn CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2p ckp ckn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc2n ckp ckn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset release
* RSTB is taken on a falling CK edge, so the counter starts on a clean rising edge even
* when div2_tspc sends its first edge right after RSTB rises.
Xrst1 VDD VSS RSTB rst div5to10_inv
Xrst2 VDD VSS rst rstp div5to10_inv
Xrun VDD VSS VDD ckn ckp rstp rst run runb div5to10_dff

* code inputs, inverted
Xm0 VDD VSS M0 mb0 div5to10_inv
Xm1 VDD VSS M1 mb1 div5to10_inv
Xm2 VDD VSS M2 mb2 div5to10_inv
Xm3 VDD VSS M3 mb3 div5to10_inv

* count bits, preset to 1 by reset
* Reset holds the state just after an FB edge (count 1, tc and FB high), so FB next rises
* M CK edges after the count starts, one whole FB period after RSTB. The band search's
* 16 FB edges then end 16 whole periods, as its race against 16 REF cycles assumes.
Xq0 VDD VSS d0 ckp ckn runb run q0 qb0 s1q0 div5to10_dffs
Xq1 VDD VSS d1 ckp ckn run runb q1 qb1 div5to10_dff
Xq2 VDD VSS d2 ckp ckn run runb q2 qb2 div5to10_dff
Xq3 VDD VSS d3 ckp ckn run runb q3 qb3 div5to10_dff

* decrement, inverted
Xz VDD VSS q0 q1 z div5to10_nor2
Xzb VDD VSS qb0 qb1 zb div5to10_nand2
Xy VDD VSS q0 q1 q2 y div5to10_nor3
Xyb VDD VSS qb0 qb1 qb2 yb div5to10_nand3
Xe1 VDD VSS q1 q0 qb1 qb0 eb1 div5to10_aoi22
Xe2 VDD VSS q2 zb qb2 z eb2 div5to10_aoi22
Xe3 VDD VSS q3 yb qb3 y eb3 div5to10_aoi22

* load M at terminal count, else count down
Xd0 VDD VSS tc mb0 tcb q0 d0 div5to10_aoi22
Xd1 VDD VSS tc mb1 tcb eb1 d1 div5to10_aoi22
Xd2 VDD VSS tc mb2 tcb eb2 d2 div5to10_aoi22
Xd3 VDD VSS tc mb3 tcb eb3 d3 div5to10_aoi22

* terminal count, registered from count = 2
Xa VDD VSS qb3 qb2 eqa div5to10_nand2
Xb VDD VSS q1 qb0 eqb div5to10_nand2
Xeq VDD VSS eqa eqb eq2 div5to10_nor2
Xtc VDD VSS eq2 ckp ckn runb run tc tcb s1tc div5to10_dffs

* output flop, high for counts 1 and M, and set in reset
* It is clocked by CK and CKB straight from div2_tspc, ahead of ckp, and FB is taken one
* inverter from its slave node. Together they cut the delay from the ring's edge to FB
* from 0.71 to 0.44 ns at slow. That delay shifts the band search's decision by
* delay x f / 16N. fbd only changes after ckp, so there is no hold race.
Xeqi VDD VSS eq2 eqn div5to10_inv
Xfd VDD VSS eqn tcb fbd div5to10_nand2
Xfb VDD VSS fbd CK CKB runb run fbq fbqb fbs div5to10_dffs wt=1.2u
* 1.5u/3u output straight from the slave node, for the PFD input and about 10 fF of wire
XMop FB fbs VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMon FB fbs VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
Cw_ckp ckp VSS 4f
Cw_ckn ckn VSS 4f
Cw_run run VSS 3f
Cw_tc tc VSS 2f
Cw_tcb tcb VSS 2f
Cw_fb FB VSS 3f

.ends div5to10
