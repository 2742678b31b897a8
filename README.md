# robgear

robgear is a 0.5 to 1.0 GHz clock multiplier for the transmit side of a 2 Gb/s
serial link on IHP SG13G2. It multiplies a 50 MHz reference by N = 10 to 20 (in
steps of 2) with an integer-N charge-pump PLL around a banded three-stage ring
oscillator, and feeds a half-rate serializer through a duty-cycle corrector. A
lock-status indicator built from transistors watches the PFD's UP and DN pulses
and shifts the loop between a narrow gear (0.6 MHz, for low jitter and spur) and a
wide gear (2.4 MHz, for fast acquisition) at the same phase margin. Every analog
block is a hand-written SPICE subcircuit on the kit's 1.2 V devices, rppd
resistors and MIM capacitors.

```
 REF 50M -> pfd + aligner --UP/DN--> cp_main -----+--> VCTRL --> vco (3-stage ring,
              ^   |HOLD              cp_wide x15 -+    lf        5-bit band legs)
              |   +--UP,DN--> lsi --GEAR--> cp_wide, lf (R/4)        |
              |                  \--ACQ, VA                       vco_buf
              |                                                      |
              +---- FB ---- div5to10 <---- div2_tspc <---------------+--> dcc --> clkbuf --> CLK_SER
   bias: constant-gm with start-up, VHOLD follower, window taps; vwin flags VCTRL outside 0.40-0.75 V
```

The loop runs at N x 50 MHz with N = 2M. The divide code M (5 to 10) also scales
both pumps, so the loop gain stays the same over N. The wide gear adds a second
pump of fifteen times the main current and shunts the zero resistor to a quarter,
which moves every loop frequency up by four. The circuits are in `circuits/`, one
block a file, with `circuits/robgear.spice` as the top level.

## Results

Figures from `signoff sim signoff/robgear.toml BENCH --corner tt` on the
schematics (no block is drawn yet), at the typical corner (tt, 1.2 V, 27 C).

| block | figure | tt | limit | bench |
|---|---|---|---|---|
| loop | lock error, last 50 reference cycles | 0.47 ppm | <= 100 ppm | loop, settling run |
| loop | static phase error at the PFD | 15.8 ps | <= 200 ps | loop, settling run |
| loop | divided minus reference edges in ten cycles | 0 | 0 | loop, locked run |
| loop | sign of the pumps' correction | +1 | +1 | loop, locked run |
| loop | supply power at 1.0 GHz, locked | 2.52 mW | <= 18 mW | loop, locked run |
| loop | gear cycle from the search's release (wide, then narrow) | wide for 0.92 us, then locked at 0.15 ppm | returns, <= 100 ppm | loop, gear run |
| vco | lowest band at 0.40 V / highest band at 0.75 V | 0.195 / 1.68 GHz | <= 0.5 / >= 1.0 GHz | osc |
| vco | least overlap of adjacent bands | 48.5 % | >= 10 % | osc |
| vco | least reach above VHOLD | 1.74 steps | >= 1.1 steps | osc |
| vco | Kvco at 1.0 GHz | 267 MHz/V | | osc |
| cp_main | UP / DN current at M = 10 | 7.50 / 7.49 uA | | pump |
| cp_main | compliance window (sweep 0.2 to 1.0 V) | 0.20 to 1.00 V | 0.40 to 0.75 V | pump |
| cp_wide | current at M = 10 / leakage when off | 114 uA / 0.004 nA | <= 1 nA | pump |
| lf, bias | VCTRL under HOLD, REF and FB 10 % apart / settling | 0.8 uV / 0.13 us | <= 5 mV / <= 0.2 us | hold |
| lsi | duty threshold / attack / decay | 5.6 % / 0.13 us / 0.73 us | 3-7.5 % / <= 0.3 us / <= 3 us | lsi |
| pfd | least UP, DN pulse / output skew | 189 ps / 5.7 ps | 120-300 ps / <= 10 ps | pfd |
| div5to10 | wrong ratios over M = 5..10 | 0 | 0 | div |
| bias | start-up from the supply ramp | 0.23 us | <= 1 us | bias |

The osc rows also hold at -40 and 125 C with 1.14 and 1.26 V at tt, and over five
mismatch samples (least overlap 41 %). The loop bench met every one of its rows at
the slow and fast corners too (`signoff sim signoff/robgear.toml loop --corner
slow`, and fast): lock within 0.8 ppm, static phase error 24 ps (slow) and 12 ps
(fast), and a full gear cycle at both. CI runs every bench at every corner, and
what misses there is listed in `signoff/pending`.

![lock transient](doc/lock_transient_tt.png)

The lock transient above (made by `make loop`) is the gear run at tt: the loop is
released from VHOLD with an 8 ns phase error in the narrow gear, the indicator's
VA crosses the upper trip point and GEAR goes wide, the error collapses, VA decays
and the loop returns to the narrow gear and stays locked. The tuning curves
(`doc/tuning_curves_tt.png`, made by `make osc`) show every band over the
control window.

The loop bench uses the specification's two-run form, because a whole
transistor run to settling would take several hours a corner (see
`doc/loop_runtime.rst`). Its settling runs simulate the PFD, both pumps, the
filter, the indicator, the window comparators and the bias on transistors, with
the ring and the dividers replaced by a behavioural oscillator fitted to the ring's
tuning curve, which the same bench measures on the transistor ring at that corner
just before. Its locked run is the whole transistor deck for ten reference cycles,
started in lock.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
NumPy, Matplotlib and pytest, and the `signoff` command. `signoff` is the project's
sign-off: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every check that failed is on the pending list.

## Use

    make loop     # the loop at the typical corner, with its lock transient in doc/
    make test     # unit tests, then signoff run on every configuration in signoff/

`make osc` runs the oscillator bench at the typical corner and writes its tuning
curves to `doc/`. `make loop-corners` runs the loop at the slow and fast corners.
