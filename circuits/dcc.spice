* dcc: duty-cycle corrector, a slew-skewed inverter trimmed by an averaging integrator

.subckt dcc VDD VSS IN SENSE OUT IB_DCC

* bias mirror
XMn_bias   IB_DCC IB_DCC VSS    VSS sg13_lv_nmos w=2u  l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMn_pbias  PBIAS  IB_DCC VSS    VSS sg13_lv_nmos w=2u  l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMp_pbias  PBIAS  PBIAS  VDD    VDD sg13_lv_pmos w=4u  l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* sense dividers
* Six legs of the same 15 kOhm unit, so the two ratios track: AVG sits at about 2/3 of
* the SENSE average and REF at VDD/3. The units are 1.5 um wide because at 0.5 um their
* mismatch set most of the duty error (0.23 of 0.36 % sigma at ff, 125 C).
* XRs_top is 1.8 % short, so AVG = REF with the mean of SENSE at 49.7 % of VDD. That
* takes out the crossing duty's usual excess over the mean at the flip-flops.
XRs_top    SENSE  AVG    VSS rppd w=1.5u l=85.4u b=0
XRs_bot1   AVG    SBOT   VSS rppd w=1.5u l=87u b=0
XRs_bot2   SBOT   VSS    VSS rppd w=1.5u l=87u b=0
XRr_top1   VDD    RTOP   VSS rppd w=1.5u l=87u b=0
XRr_top2   RTOP   REF    VSS rppd w=1.5u l=87u b=0
XRr_bot    REF    VSS    VSS rppd w=1.5u l=87u b=0
* about 3 ns with the pair's gate; 0.13 V of ripple is left on AVG at 0.5 GHz
XCavg      AVG    VSS    cap_cmim w=11u l=11u
XCref      REF    VSS    cap_cmim w=26u l=26u

* integrator
* The pair is wide and not degenerated. At 125 C and 0.5 GHz VD travels 0.25 V between
* the 40 % and 60 % inputs, and the outputs' own conductance then needs an input error
* that only a high gm/I keeps small. At 32 um the DC gain from SENSE to VD is 39 at ff,
* 125 C against 26 at 8 um, and the threshold mismatch is half as large. Wider still
* gained little more and slowed the start-up slew, which sets the bench's run time.
* Keep one finger. As four 8 um fingers the pair's threshold is lower, OTAIL falls by
* 0.11 V at ff, 125 C and VD loses the top of its range.
XMp_otail  OTAIL  PBIAS  VDD    VDD sg13_lv_pmos w=2u  l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMp_oref   ODIODE REF    OTAIL  OTAIL sg13_lv_pmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMp_oavg   VD     AVG    OTAIL  OTAIL sg13_lv_pmos w=32u l=1u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* 30 kOhm of degeneration scales the mirror's threshold mismatch by about a fifth at the
* input. The mirror is small because its pole sits close to the loop's crossover.
XMn_oload1 ODIODE ODIODE OSLOAD1 VSS sg13_lv_nmos w=2u l=2u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMn_oload2 VD     ODIODE OSLOAD2 VSS sg13_lv_nmos w=2u l=2u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XRo_load1  OSLOAD1 VSS   VSS rppd w=0.5u l=58u b=0
XRo_load2  OSLOAD2 VSS   VSS rppd w=0.5u l=58u b=0
* loop bandwidth, scaled with the pair's gm; the fast corner overshoots 30 % at 1 GHz
XCint      VD     VSS    cap_cmim w=31u l=31u

* edge-strength steering
* Wide devices keep the pair in weak inversion at 10 uA a side for the most duty per volt
* of VD. Weaker ramp currents would give more, but with two thirds of them the output
* stopped toggling at ss, -40 C and 1 GHz.
XMp_atail  ATAIL  PBIAS  VDD    VDD sg13_lv_pmos w=8u  l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMp_avd    AUP    VD     ATAIL  ATAIL sg13_lv_pmos w=48u l=0.5u ng=4 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMp_aref   ADN    REF    ATAIL  ATAIL sg13_lv_pmos w=48u l=0.5u ng=4 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMn_aup    AUP    AUP    VSS    VSS sg13_lv_nmos w=1u  l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMn_adn    ADN    ADN    VSS    VSS sg13_lv_nmos w=1u  l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMn_pup    PGATE  AUP    VSS    VSS sg13_lv_nmos w=1u  l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMp_pup    PGATE  PGATE  VDD    VDD sg13_lv_pmos w=2u  l=0.5u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* skewed inverter
XMp_lim    SRCP   PGATE  VDD    VDD sg13_lv_pmos w=6u  l=0.5u ng=2 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMp_sw     RAMP   IN     SRCP   VDD sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p  ps=4.68u  pd=4.68u
XMn_sw     RAMP   IN     SRCN   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p  ps=2.68u  pd=2.68u
XMn_lim    SRCN   ADN    VSS    VSS sg13_lv_nmos w=3u  l=0.5u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* slicer and output buffer
XMp_slice  SLICE  RAMP   VDD    VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XMn_slice  SLICE  RAMP   VSS    VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMp_buf1   BUF    SLICE  VDD    VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMn_buf1   BUF    SLICE  VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p  ps=1.68u  pd=1.68u
XMp_buf2   OUT    BUF    VDD    VDD sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMn_buf2   OUT    BUF    VSS    VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* wire loads
Cw_ramp    RAMP   VSS    2f
Cw_out     OUT    VSS    4f
Cw_sense   SENSE  VSS    6f

.ends dcc
