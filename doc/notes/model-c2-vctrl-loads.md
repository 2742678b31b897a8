# Model: C2 without the other loads on VCTRL

The model bench measured C2 on the filter alone, so the model left out every other
capacitance on VCTRL. The behavioural ring of the loop bench's settling runs had no
input capacitance either, so the model-agreement run could not see the gap. At tt with
the extracted ring the loads add 0.48 pF to the filter's 0.99 pF. The ring's fine-path
input gives 0.386 pF, the two pumps with their switches off 0.064 pF and vwin 0.030 pF.
With C2 at 1.47 pF the model's least phase margin at tt falls from 59.0 to 56.1 deg,
the narrow crossover at N = 20 from 0.582 to 0.568 MHz and the largest crossover from
2.21 to 2.16 MHz (model bench at tt, the other parameters from the same run).

The blocks' filter run (block_filter, in both the model and the loop bench) now holds
the bias block, both pumps with UP and DN low, vwin and the ring on band 16 on VCTRL at
0.6 V, and block_ring_input measures the ring's input alone at the same point. The loop
bench takes C2, C1 and that input capacitance from those runs and puts the latter on
VCTRL inside the behavioural ring; it no longer runs a filter of its own.

## The measuring point

The filter runs go beside the band search, so they cannot wait for the lock point. We
measure at 0.6 V with band 16 because the ring's input capacitance hardly depends on
either. The table gives it at tt on the extracted ring, from an .ac at 150 kHz on the
ring and the bias block alone.

| VCTRL (V) | 0.397 | 0.45 | 0.511 | 0.60 | 0.70 | 0.74 | 0.76 | 0.774 |
|---|---|---|---|---|---|---|---|---|
| ring input (pF) | 0.396 | 0.394 | 0.391 | 0.386 | 0.386 | 0.400 | 0.426 | 0.462 |

Bands 0, 16, 18 and 31 agree within 1 fF at every point, and so do bands 0 to 31 in
steps of 4 from 0.30 to 1.10 V. At the N = 20 lock point at tt (band 18, 0.511 V) the
ring reads 5 fF more than at the measuring point, 0.3 % of C2. Near the window top the
fine-path device's drain-source voltage falls to 0.17 V (0.37 V at 0.6 V), and its
gate-drain capacitance grows, so at 0.774 V the loaded C2 is 5 % above the measured
value. vwin adds 0.085 pF instead of 0.030 pF at the window bottom, where its LO
comparator sits at its trip point. Only tt was run.
