"""Lab 9 (test vehicle) bench `thd`, post-processing: FFT of the held samples (numpy only).

Reads thd_samples.txt (N held samples, value in the last column) and thd_par.txt
(N, M input cycles, input amplitude) that thd.spice wrote in the run folder.
A sample that ngspice could not measure is written as 1e9 and voids the result.
Prints RESULT thd <dBc> (all bins but DC and the fundamental: the harmonics and
their aliases) and RESULT fund_gain <V/V> (fundamental amplitude / input amplitude,
used by the gain check), then RESULT thd_n <N> and RESULT thd_m <M> (the sample count
and the fundamental's bin, for plots/thd.gp). Prints nothing when the files are missing
or malformed.
Writes the spectrum to thd_spectrum.txt in the run folder (for plots/thd.gp):
a '#' header with N and M, then one line a bin 0..N/2: bin, dBc (to the fundamental,
floored at -200 dBc).
"""
import numpy as np


def main():
    try:
        x = np.loadtxt("thd_samples.txt", ndmin=2)[:, -1]
        n, m, amp = np.loadtxt("thd_par.txt", ndmin=2)[:, -1][:3]
    except (OSError, ValueError, IndexError):
        return
    n, m = int(round(n)), int(round(m))
    if len(x) != n or n < 8 or not np.all(np.isfinite(x)) or np.any(np.abs(x) > 100.0):
        return
    spec = np.abs(np.fft.rfft(x)) / n
    spec[1:] *= 2.0
    if n % 2 == 0:
        spec[-1] /= 2.0          # the Nyquist bin is not doubled
    fund = spec[m]
    rest = np.delete(spec, [0, m])
    if fund <= 0:
        return
    thd = 20.0 * np.log10(np.sqrt(np.sum(rest ** 2)) / fund)
    dbc = 20.0 * np.log10(np.maximum(spec / fund, 1e-10))
    np.savetxt("thd_spectrum.txt", np.column_stack([np.arange(len(spec)), dbc]),
               fmt=["%d", "%.4f"], header=f"N {n} M {m}\nbin dBc")
    print(f"RESULT thd {thd:.4f}")
    print(f"RESULT fund_gain {fund / amp:.6f}")
    print(f"RESULT thd_n {n}")
    print(f"RESULT thd_m {m}")


if __name__ == "__main__":
    main()
