"""Lab 5 bench `th`, post-processing: FFT of the integrator's held samples (numpy only).

Reads th_samples.txt (N lines: index, sample vs_n in V) and th_par.txt (N, M input cycles,
differential input amplitude) that th.spice wrote in the run folder. A sample that ngspice could
not measure is written as 1e9 (or is missing) and voids the results.
Prints RESULT thd <dBc>: every bin but DC, the fundamental and the Nyquist bin N/2 (which holds
the alternating offset of th.spice's sign pattern, (e / g) (-1)^n, not distortion), RESULT
fund_gain <V/V> (fundamental amplitude / input amplitude), RESULT alt_offset <V> (the Nyquist
bin's amplitude: the per-cycle offset e / g of the charge transfer), RESULT thd_n <N> and
RESULT thd_m <M> (for a plot).
Writes th_spectrum.txt: a '#' header with N and M, then one line a bin 0..N/2: bin and dBc to
the fundamental (floored at -200 dBc).
Prints nothing when the files are missing or malformed.
"""
import numpy as np


def spectrum(x, n, m):
    """Returns (thd dBc, fundamental amplitude, Nyquist amplitude, dBc per bin) or None."""
    if len(x) != n or not np.all(np.isfinite(x)) or np.any(np.abs(x) > 100.0):
        return None
    spec = np.abs(np.fft.rfft(x)) / n
    spec[1:] *= 2.0
    spec[-1] /= 2.0              # N is even: the last bin is Nyquist, not doubled
    fund = spec[m]
    if fund <= 0:
        return None
    rest = np.delete(spec, [0, m, n // 2])
    thd = 20.0 * np.log10(max(np.sqrt(np.sum(rest ** 2)) / fund, 1e-10))
    return thd, fund, spec[n // 2], 20.0 * np.log10(np.maximum(spec / fund, 1e-10))


def main():
    try:
        data = np.loadtxt("th_samples.txt", ndmin=2)
        n, m, amp = np.loadtxt("th_par.txt", ndmin=2)[:, -1][:3]
    except (OSError, ValueError, IndexError):
        return
    n, m = int(round(n)), int(round(m))
    if n < 8 or n % 2 or data.shape[1] < 2 or amp <= 0 or not 0 < m < n // 2:
        return
    r = spectrum(data[:, 1], n, m)
    if r is None:
        return
    thd, fund, nyq, dbc = r
    print(f"RESULT thd {thd:.4f}")
    print(f"RESULT fund_gain {fund / amp:.6f}")
    print(f"RESULT alt_offset {nyq:.4e}")
    np.savetxt("th_spectrum.txt", np.column_stack([np.arange(n // 2 + 1), dbc]),
               fmt=["%d", "%.4f"], header=f"N {n} M {m}\nbin dBc")
    print(f"RESULT thd_n {n}")
    print(f"RESULT thd_m {m}")


if __name__ == "__main__":
    main()
