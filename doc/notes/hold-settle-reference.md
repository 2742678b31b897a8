# Hold bench: settling judged against a moving VHOLD

The first hold bench measured |VCTRL - VHOLD| and reported 27 ns to settle within
5 mV, far faster than the follower can slew 30 pF. VHOLD itself was dragged towards
the charged filter node at the start, so the difference closed long before either
voltage reached 0.45 V. The bench now takes VHOLD's settled average from the second
half of the run and judges VCTRL against that value.
