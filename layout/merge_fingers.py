"""Merge the fingers of each transistor in an extracted netlist into one instance."""

import argparse
import re
import sys
from pathlib import Path

# Magic writes every finger as its own device. Fingers that share gate, bulk, width,
# length and the pair of diffusion nets become one instance with m equal to their
# count and their mean junction areas, which the model evaluates once. Parallel
# resistor strips become one instance with m in the same way. The fingers
# stay single-finger devices, because the kit's model gives a device's outer fringe
# capacitance to it once whatever its ng, and ng fingers would drop all but one.

TRANSISTOR = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.IGNORECASE)
RESISTOR = re.compile(r"^x\S*\s+\S+\s+\S+\s+\S+\s+(rppd|rhigh|rsil)\s+(.*)$", re.IGNORECASE)
KIT_CAPACITOR = re.compile(r"^x\S*\s+\S+\s+\S+\s+(cap_cmim|cap_rfcmim)\s+(.*)$", re.IGNORECASE)
# signoff's extraction ties each resistor body to ground through 1e15 Ohm
BODY_TIE = re.compile(r"^r\S*\s+\S+\s+0\s+1e15$", re.IGNORECASE)
CAPACITOR = re.compile(r"^c\S*\s+\S+\s+\S+\s+\S+$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCHEMATIC_DEVICE = re.compile(r"^(x\S*)\s+(.*?)\s+(sg13_\w+|rppd|rhigh|rsil)\s+(.*)$", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(ValueError):
    """A line that the merge does not understand."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameters(text):
    values = {}
    for word in text.split():
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"not a parameter: {word}")
        values[match.group(1).lower()] = match.group(2)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"transistor without {key}: {text}")
    return values


def _key(model, nets, width, length):
    """What an extracted group and a schematic device must share to be the same device.

    nets is (gate, bulk, diffusion, diffusion) for a MOS and (end, end, body) for a
    resistor; the two diffusions or ends may come either way round.
    """
    if len(nets) == 4:
        gate, bulk, first, second = nets
        nets = (gate, bulk) + tuple(sorted((first, second)))
    else:
        first, second, body = nets
        nets = tuple(sorted((first, second))) + (body,)
    return (model.lower(), nets, round(width * 1e9), round(length * 1e9))


def schematic_names(text):
    """(instance name, first diffusion or end) of a schematic's devices by their key.

    Ambiguous keys are left out. The first diffusion (a MOS's drain, a resistor's first
    end) lets a named device keep the schematic's terminal order, which the benches that
    cut a loop at one terminal rely on.
    """
    names = {}
    for line in text.splitlines():
        match = SCHEMATIC_DEVICE.match(line.strip())
        if not match:
            continue
        name, nets, model, rest = match.groups()
        nets = nets.split()
        values = parameters(rest.split("$")[0])
        width = number(values["w"]) * number(values.get("m", "1"))
        if len(nets) == 4:
            drain, gate, source, bulk = nets
            key = _key(model, (gate, bulk, drain, source), width, number(values["l"]))
        elif len(nets) == 3:
            key = _key(model, tuple(nets), width, number(values["l"]))
        else:
            raise NetlistError(f"a schematic device with {len(nets)} nets: {line.strip()}")
        names.setdefault(key, []).append((name, nets[0]))
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(text, names=None):
    """The netlist text with parallel fingers merged; capacitors and other lines kept.

    names maps a device key to its schematic instance name (schematic_names), so
    that a merged group keeps the name that benches read noise and probes by.
    """
    names = names or {}
    used = set()

    def named(key, fallback, first, second):
        """The instance name and the two diffusions or ends in the schematic's order."""
        found = names.get(key)
        if found is None or found[0] in used:
            return fallback, first, second
        used.add(found[0])
        return (found[0],) + ((second, first) if found[1] == second else (first, second))

    groups = {}
    kept = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        match = TRANSISTOR.match(stripped)
        if match:
            drain, gate, source, bulk, model, rest = match.groups()
            values = parameters(rest)
            low, high = sorted((drain, source))
            if number(values.get("ng", "1")) != 1 or number(values.get("m", "1")) != 1:
                raise NetlistError(f"a finger with ng or m already set: {stripped}")
            key = (model, gate, bulk, low, high, number(values["w"]), number(values["l"]))
            if key not in groups:
                groups[key] = {"w": values["w"], "l": values["l"], "m": 0, "as": 0.0, "ad": 0.0,
                               "ps": 0.0, "pd": 0.0, "extra": {}}
                kept.append(key)
            group = groups[key]
            swapped = drain != low
            group["m"] += 1
            for name in ("as", "ad", "ps", "pd"):
                target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[name] if swapped else name
                group[target] += number(values.get(name, "0"))
            for name, value in values.items():
                if name not in SUMMED + ("l", "ng", "m"):
                    group["extra"][name] = value
            continue
        match = RESISTOR.match(stripped)
        if match:
            # Parallel strips become one instance with m; series segments stay as drawn.
            words = stripped.split()
            values = parameters(match.group(2))
            if number(values.get("m", "1")) != 1:
                raise NetlistError(f"a resistor strip with m already set: {stripped}")
            low, high = sorted(words[1:3])
            key = ("resistor", words[4], low, high, words[3], values["w"], number(values["l"]))
            if key not in groups:
                groups[key] = {"m": 0, "values": values}
                kept.append(key)
            groups[key]["m"] += 1
            continue
        match = KIT_CAPACITOR.match(stripped)
        if match:
            # a MIM stays as drawn, top plate first
            values = parameters(match.group(2))
            number(values["w"]), number(values["l"])
            kept.append(line)
            continue
        if BODY_TIE.match(stripped):
            kept.append(line)
            continue
        if stripped.lower().startswith("x"):
            raise NetlistError(f"unexpected instance: {stripped}")
        if stripped and stripped[0].lower() not in "c.*":
            raise NetlistError(f"unexpected element: {stripped}")
        if stripped.lower().startswith("c") and not CAPACITOR.match(stripped):
            raise NetlistError(f"garbled capacitor: {stripped}")
        kept.append(line)

    if not any(key[0] != "resistor" for key in groups):
        raise NetlistError("no transistors found")
    lines = []
    for index, item in enumerate(kept):
        if isinstance(item, tuple) and item[0] == "resistor":
            _, model, low, high, body, width, length = item
            group = groups[item]
            count = group["m"]
            key = _key(model, (low, high, body), number(width) * count, length)
            name, first, second = named(key, f"Xres{index}", low, high)
            extra = " ".join(f"{word}={value}" for word, value in group["values"].items()
                             if word not in ("w", "l", "m"))
            lines.append(f"{name} {first} {second} {body} {model} w={width} "
                         f"l={group['values']['l']} m={count} {extra}".rstrip())
        elif isinstance(item, tuple):
            model, gate, bulk, low, high, _, _ = item
            group = groups[item]
            count = group["m"]
            mean = {name: group[name] / count for name in ("as", "ad", "ps", "pd")}
            extra = " ".join(f"{name}={value}" for name, value in group["extra"].items())
            key = _key(model, (gate, bulk, low, high), number(group["w"]) * count, number(group["l"]))
            name, drain, source = named(key, f"X{index}", low, high)
            if drain != low:
                mean["as"], mean["ad"], mean["ps"], mean["pd"] = mean["ad"], mean["as"], mean["pd"], mean["ps"]
            lines.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                         f"w={group['w']} l={group['l']} "
                         f"m={count} as={mean['as']:.6g} ad={mean['ad']:.6g} "
                         f"ps={mean['ps']:.6g} pd={mean['pd']:.6g} {extra}".rstrip())
        else:
            lines.append(item)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", type=Path,
                        help="the block's schematic, whose instance names the merged devices take")
    arguments = parser.parse_args(argv)
    try:
        names = schematic_names(arguments.schematic.read_text()) if arguments.schematic else None
        text = merge(arguments.extracted.read_text(), names)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
