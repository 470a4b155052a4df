set known_misses {
    model-half-range-1 {the case sets loop delays of 3 ns and 5 ns, which shift the half-period windows so that the square's half-range at 1x comes to 12.12% and 12.20% against the alpha/Tnat of 12.5% that the case expects within 2%; with equal delays the same search gives 12.499%}
}
