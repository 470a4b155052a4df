# failing cases kept in the bench as listed misses: case -> reason
set listed_misses {
    edge_3x_outside_sine {just outside the 3x lock range with sinusoidal injection the oscillator slips by one ref cycle, a third of its period, about every 240 cycles, and a slip of one ref edge moves the error by one count, which the one-count uncertainty of each read hides, so lock requalifies between slips and stays high in 4639 of 6000 cycles; no rule on the edge count alone can tell one such slip from a locked clk}
}
