The reference with a 0.5 um gap cut into its ring's right side, plus a second closed p+ ring around it that nothing ties to vss: the ring check must give 0 and name both (the gap, the untied ring).
