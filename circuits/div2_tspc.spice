* div2_tspc: TSPC divide-by-2 for the VCO clock

.subckt div2_tspc VDD VSS CK RSTB Q QB

* reset inverter, minimum size
XMrp rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMrn rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 1, transparent while CK is low (X = not S), PMOS stack 2u to follow at 2.2 GHz
XM1p a1 s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2p x CK a1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1n x s VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* stage 2, precharged high while CK is low, three-high NMOS stack at 2u
* RSTB = 0 holds Y high through the extra pull-up, and the foot device keeps the stack off.
* Released while CK is high, stage 2 evaluates at once and Q rises with RSTB. The count
* of Q edges to the first FB edge is the same either way.
XM3p y CK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMyr y RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2n y x b1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3n b1 CK b2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfr b2 RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* stage 3, S = not Y while CK is high, sized for about 8 fF on S
XM4p s y VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4n s CK c1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM5n c1 y VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* static clear of S in reset, so Q stays low with CK stopped
XMsr s rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers, Q = S, 1.5u/3u for a div5to10 clock input and wire
XMap sb s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan sb s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMqp Q sb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMqn Q sb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMbp QB s VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMbn QB s VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* weak keeper on S
* RSTB rising within about 0.1 ns of CK falling cuts stage 2's first evaluation
* short and left S floating near mid-supply through CK low. Stage 1 then took it as
* high and the next CK edge was lost, so the first FB edge came two cycles late. The
* keeper settles S to a rail, and long devices keep its load on S small.
XMkp s sb VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkn s sb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cw_s s VSS 1.5f
Cw_q Q VSS 3f
Cw_qb QB VSS 3f

.ends div2_tspc
