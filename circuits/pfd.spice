* pfd: tri-state phase-frequency detector with UP/DN aligner

* gates
.subckt pfd_inv a y vdd vss wn=0.5u wp=1u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=0.5u wp=0.5u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1u wp=1u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pfd_nand3

* y = not(a.b + c), HOLD on c
* The a.b pull-down is split in two stacks of opposite order so that a and b see
* the same delay, which keeps the least UP and DN pulses equal.
.subckt pfd_aoi21 a b c y vdd vss wn=1u wp=2u
XMpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpc y c mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMna1 y a stack1 vss sg13_lv_nmos w={wn/2} l=0.13u ng=1 as={wn*0.17u} ad={wn*0.17u} ps={2*(wn/2+0.34u)} pd={2*(wn/2+0.34u)}
XMnb1 stack1 b vss vss sg13_lv_nmos w={wn/2} l=0.13u ng=1 as={wn*0.17u} ad={wn*0.17u} ps={2*(wn/2+0.34u)} pd={2*(wn/2+0.34u)}
XMnb2 y b stack2 vss sg13_lv_nmos w={wn/2} l=0.13u ng=1 as={wn*0.17u} ad={wn*0.17u} ps={2*(wn/2+0.34u)} pd={2*(wn/2+0.34u)}
XMna2 stack2 a vss vss sg13_lv_nmos w={wn/2} l=0.13u ng=1 as={wn*0.17u} ad={wn*0.17u} ps={2*(wn/2+0.34u)} pd={2*(wn/2+0.34u)}
* HOLD is static, so its pull-down stays small
XMnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pfd_aoi21

* flip-flop output: y = not(clear + setb.keepb)
* Clear pulls Q low by itself, so the falling edge of Q does not depend on how
* far setb or keepb had settled, which keeps the UP - DN gain linear near zero
* phase error. The setb.keepb pull-down only holds Q low when idle.
.subckt pfd_output setb keepb clear y vdd vss wn=2.5u wp=5u wk=0.5u
XMpc y clear pull vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpa pull setb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMpb pull keepb vdd vdd sg13_lv_pmos w={wk} l=0.13u ng=1 as={wk*0.34u} ad={wk*0.34u} ps={2*(wk+0.34u)} pd={2*(wk+0.34u)}
XMnc y clear vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMna y setb hold vss sg13_lv_nmos w={wk} l=0.13u ng=1 as={wk*0.34u} ad={wk*0.34u} ps={2*(wk+0.34u)} pd={2*(wk+0.34u)}
XMnb hold keepb vss vss sg13_lv_nmos w={wk} l=0.13u ng=1 as={wk*0.34u} ad={wk*0.34u} ps={2*(wk+0.34u)} pd={2*(wk+0.34u)}
.ends pfd_output

* always-on transmission gate, stands in for one inverter delay
.subckt pfd_pass a y vdd vss wn=1.5u wp=3u
XMp a vss y vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMn a vdd y vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends pfd_pass

* flip-flop with D high and clear
* n1 to n4 are the edge detector of a six-NAND flip-flop. Only n2 (set, active
* low) reaches the output, and it stays high after a clear until the clock has
* been low, so a clear during a high clock cannot set Q again.
.subckt pfd_flop clk clearb clear q vdd vss
Xn1 n4 n2 n1 vdd vss pfd_nand2
Xn2 n1 clk clearb n2 vdd vss pfd_nand3 wn=1.5u wp=1u
Xn3 n2 clk n4 n3 vdd vss pfd_nand3 wn=0.6u wp=0.6u
Xn4 n3 clearb n4 vdd vss pfd_nand2

* 8u pull-up pair: the set edge goes through two PMOS in series
Xq n2 qb clear q vdd vss pfd_output wn=2.5u wp=8u wk=0.5u
Xqb q qb vdd vss pfd_inv wn=0.3u wp=0.6u
.ends pfd_flop

* aligner
* An inverter and a pass gate give the complement, two inverters the true
* signal. The weak cross-coupled pair makes both cross at the same time
* (signal controller of Choi and Han, "A fast lock and low jitter phase locked
* loop with locking status indicator", Fig. 6).
.subckt pfd_align q out outb vdd vss

* wide NMOS in the first stage: narrow pulses must settle before they end
Xsplit q x vdd vss pfd_inv wn=3u wp=4u
* t falls while the pass gate's PMOS lifts c, which lags most at ss in the cold,
* so the NMOS is 1.25u to meet it
Xtrue x t vdd vss pfd_inv wn=1.25u wp=3u
Xpass x c vdd vss pfd_pass wn=1.5u wp=3u

* latch at a quarter of the drivers
Xlatcht t c vdd vss pfd_inv wn=0.4u wp=0.8u
Xlatchc c t vdd vss pfd_inv wn=0.4u wp=0.8u

* 25 fF switch gates
Xout c out vdd vss pfd_inv wn=2u wp=4u
Xoutb t outb vdd vss pfd_inv wn=2u wp=4u
.ends pfd_align

.subckt pfd VDD VSS REF FB HOLD UP UPB DN DNB

* flip-flops
Xfref REF clearb clear qup VDD VSS pfd_flop
Xffb FB clearb clear qdn VDD VSS pfd_flop

* clear on both outputs high or HOLD
* The loop through the AOI, its driver and the flip-flop output gate sets the
* least UP/DN pulse. It needs no added delay stages at these sizes.
Xclear qup qdn HOLD clearb VDD VSS pfd_aoi21 wn=4u wp=1u
Xclearhigh clearb clear VDD VSS pfd_inv wn=2u wp=4u

* aligners
Xalignup qup UP UPB VDD VSS pfd_align
Xaligndn qdn DN DNB VDD VSS pfd_align

* wire loads
Cw_qup qup VSS 2f
Cw_qdn qdn VSS 2f
Cw_clearb clearb VSS 4f
Cw_clear clear VSS 4f
Cw_UP UP VSS 3f
Cw_UPB UPB VSS 3f
Cw_DN DN VSS 3f
Cw_DNB DNB VSS 3f

.ends pfd
