"""A-weighted front-end noise at the source from the noise deck's input-referred spectrum."""

import os
from pathlib import Path

import numpy as np

from osscar import measure

LOW = 10.0  # Hz, the spectrum's range
HIGH = 100e3


def total_noise(path):
    spectrum = np.loadtxt(path, ndmin=2)
    if spectrum.ndim != 2 or spectrum.shape[1] != 2:
        raise measure.MeasureError(f"{path} must hold two columns")
    freq, density = spectrum[:, 0], spectrum[:, 1]
    if freq.size < 2 or not (np.isclose(freq[0], LOW) and np.isclose(freq[-1], HIGH)):
        raise measure.MeasureError(f"{path} must run from {LOW} to {HIGH} Hz")
    return measure.a_weighted_rms(freq, density)


def main():
    total = total_noise(Path(os.environ["SIGNOFF_DIR"]) / "noise_spectrum.txt")
    print(f"noise_uvrms = {total * 1e6:.6g}")


if __name__ == "__main__":
    main()
