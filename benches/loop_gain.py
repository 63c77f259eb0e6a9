"""Loop gain of the bias and mirror loops by Tian's method, each loop cut inside its cell."""

import dataclasses
import os
import sys

from osscar import channel, spice

DECK = spice.ROOT / "benches" / "loop_gain.sp"

# Every loop closes inside its cell, so the bench moves one terminal of each device on
# the loop's node to a new net, and the deck's probe joins the two at DC.
CUTS = (
    # cell, device, terminal, net, new net
    ("bias", "xreplica", 2, "vcm", "vcm_loop"),
    ("bias", "xcopy", 2, "vcm", "vcm_loop"),
    ("bias", "xcopy_cascode", 2, "vcm", "vcm_loop"),
    ("bias", "xfollow_p", 2, "middle_p", "middle_p_loop"),
    ("bias", "xfollow_n", 2, "middle_n", "middle_n_loop"),
    ("mirror", "xinput_cascode", 1, "gate", "gate_loop"),
)

FIGURES = ("vcm_", "ring_supply_", "track_", "pseudo_", "mirror_")


class CutError(ValueError):
    """The netlist does not hold the device and net that a cut expects."""


def cut(netlist, cell, device, terminal, net, new_net):
    """The netlist with one terminal of one device in one subcircuit moved to new_net.

    The device must appear exactly once in the cell, on one line, with net on that
    terminal, or the cut is refused.
    """
    lines = netlist.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == device.lower():
            found.append(index)
    if len(found) != 1:
        raise CutError(f"{device} appears {len(found)} times in subcircuit {cell}")

    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise CutError(f"{device} in {cell} runs on to a continuation line")
    words = lines[index].split()
    if terminal < 1 or terminal >= len(words) or words[terminal].lower() != net.lower():
        raise CutError(f"terminal {terminal} of {device} in {cell} is not on {net}")
    words[terminal] = new_net
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def deck_body(text):
    """The deck below its title line and above its .end, for spice.run to wrap."""
    lines = text.splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise spice.SimulationError(f"{DECK} must end with .end")
    return "\n".join(lines[1:-1])


def parameter_lines(environment, names=("gain_code", "freq_code")):
    """.param lines for the deck's parameters that signoff sets, as it does for a deck."""
    lines = []
    for name in names:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        try:
            number = float(value)
        except ValueError:
            raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not a number: {value!r}") from None
        lines.append(f".param {name}={number:.6g}")
    return lines


def main():
    corner = spice.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist = corner.netlist.read_text()
    for cell, device, terminal, net, new_net in CUTS:
        netlist = cut(netlist, cell, device, terminal, net, new_net)
    opened = corner.folder / "open_loops.spice"
    opened.write_text(netlist)

    channel.parts(corner.folder)
    run = dataclasses.replace(corner, netlist=opened)
    # The overrides follow the deck's own .param lines, and the last definition holds.
    body = "\n".join([deck_body(DECK.read_text())] + parameter_lines(os.environ))
    spice.run(run, "loop_gain", body,
              files=[f"loop_{probe}.txt" for probe in ("track", "pseudo_p", "pseudo_n", "mirror")])

    # Both pseudo-resistors print under one name, so every line is passed on. The
    # measures' own lines are left in the log.
    log = (corner.folder / "loop_gain.log").read_text(errors="replace")
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1).startswith(FIGURES):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except (CutError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
