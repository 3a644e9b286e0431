"""Lab 1 bench `thd`, post-processing: FFT of the held samples of the three cells (numpy only).

Reads thd_samples.txt (N lines: index, then the plain, boot and comp samples in V) and
thd_par.txt (N, M input cycles, differential input amplitude) that thd.spice wrote in the
run folder. A sample that ngspice could not measure is written as 1e9 and voids that cell's
results.
Prints, for each cell C of plain, boot, comp: RESULT thd_C <dBc> (all bins but DC and the
fundamental: the harmonics and their aliases) and RESULT fund_gain_C <V/V> (fundamental
amplitude / input amplitude); then RESULT thd_n <N> and RESULT thd_m <M> (for the plot).
Writes thd_spectrum.txt: a '#' header with N and M, then one line a bin 0..N/2: bin and
each cell's dBc to its fundamental (floored at -200 dBc; a voided cell is all -200).
Prints nothing when the files are missing or malformed.
"""
import numpy as np

CELLS = ("plain", "boot", "comp")


def spectrum(x, n, m):
    """Returns (thd dBc, fundamental amplitude, dBc per bin) or None."""
    if len(x) != n or not np.all(np.isfinite(x)) or np.any(np.abs(x) > 100.0):
        return None
    spec = np.abs(np.fft.rfft(x)) / n
    spec[1:] *= 2.0
    if n % 2 == 0:
        spec[-1] /= 2.0          # the Nyquist bin is not doubled
    fund = spec[m]
    if fund <= 0:
        return None
    rest = np.delete(spec, [0, m])
    thd = 20.0 * np.log10(max(np.sqrt(np.sum(rest ** 2)) / fund, 1e-10))
    return thd, fund, 20.0 * np.log10(np.maximum(spec / fund, 1e-10))


def main():
    try:
        data = np.loadtxt("thd_samples.txt", ndmin=2)
        n, m, amp = np.loadtxt("thd_par.txt", ndmin=2)[:, -1][:3]
    except (OSError, ValueError, IndexError):
        return
    n, m = int(round(n)), int(round(m))
    if n < 8 or data.shape[1] < len(CELLS) + 1 or amp <= 0 or not 0 < m < n // 2:
        return
    cols = [np.arange(n // 2 + 1)]
    for i, cell in enumerate(CELLS):
        r = spectrum(data[:, i + 1], n, m)
        if r is None:
            cols.append(np.full(n // 2 + 1, -200.0))
            continue
        thd, fund, dbc = r
        cols.append(dbc)
        print(f"RESULT thd_{cell} {thd:.4f}")
        print(f"RESULT fund_gain_{cell} {fund / amp:.6f}")
    np.savetxt("thd_spectrum.txt", np.column_stack(cols),
               fmt=["%d"] + ["%.4f"] * len(CELLS),
               header=f"N {n} M {m}\nbin " + " ".join(CELLS) + " (dBc)")
    print(f"RESULT thd_n {n}")
    print(f"RESULT thd_m {m}")


if __name__ == "__main__":
    main()
