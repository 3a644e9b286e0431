A guard ring with one 0.5 um gap around one hv nmos: the ring check must give 0 (a single gap fails, not only a missing ring).
