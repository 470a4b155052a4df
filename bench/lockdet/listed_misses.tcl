# case, miss text excused (a glob), reason
set listed_misses {
    edge_3x_outside_sine {lock held through the slip at cycle *}
    {just outside the 3x range with sinusoidal injection the clk slips by one ref cycle at a time, which the one-count uncertainty of each read hides, so lock requalifies between slips}

    edge_3x_outside {lock held through the slip at cycle *}
    {ref jitter softens the edge of the 3x range, and just outside it the clk slips by one ref cycle at random, which moves the error by one count and leaves lock high}

    edge_3x_outside {only * slips in 6000 cycles, too few to show the rule}
    {just outside the jittered 3x range the slips come at random and rarely, so a run of 6000 cycles can hold fewer than three}
}
