"""Front-end noise at the source, A-weighted, from .noise at the trimmed operating point."""

import re
from pathlib import Path

import numpy as np

from osscar import measure, spice, trim

DECK = Path(__file__).with_name("front_end_noise.sp")


def noise_deck(codes):
    """The noise deck's body with the trimmed codes and the ring's rest voltage."""
    lines = DECK.read_text().splitlines()[1:]
    if not lines or lines[-1].strip().lower() != ".end":
        raise spice.SimulationError(f"{DECK} must end with .end")
    body = "\n".join(lines[:-1])
    body, count = re.subn(r"(?m)^\.param gain_code=\S+ freq_code=\S+$",
                          f".param gain_code={codes.gain} freq_code={codes.freq}", body)
    body, rings = re.subn(r"(?m)^\.param ring_rest=\S+$",
                          f".param ring_rest={codes.ring_volts:.4f}", body)
    if count != 1 or rings != 1:
        raise spice.SimulationError(f"{DECK} lacks its code or ring parameter line")
    return body


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    spice.run(corner, "front_end_noise", noise_deck(codes), files=["noise_spectrum.txt"])
    spectrum = np.loadtxt(corner.folder / "noise_spectrum.txt", ndmin=2)
    if spectrum.shape[1] != 2:
        raise measure.MeasureError("noise spectrum must have two columns")
    total = measure.a_weighted_rms(spectrum[:, 0], spectrum[:, 1])
    print(f"noise_uvrms = {total * 1e6:.6g}")


if __name__ == "__main__":
    main()
