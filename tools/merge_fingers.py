# ============================================================================
# merge_fingers.py  extracted MOS fingers back into whole devices
# ============================================================================
"""Merges the fingers that Magic extracts one by one into one device each.

Magic writes every finger of a drawn MOS as its own instance, which made a DCO run about
two and a half times slower than the schematic. Fingers of one model, length and finger width
that share gate, bulk and the same two diffusion nets are one device: the merged instance gets
the summed width, the finger count as ng, and the drain and source areas and perimeters summed
over the net that each lands on. The kit's model takes given areas as totals. Every other line
is copied unchanged. A merged device takes the schematic's name where exactly one schematic
device of lesca_dco_core has the same model and nets.

    merge_fingers.py EXTRACTED SCHEMATIC OUT
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def joined(text):
    """Lines with '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nets, model, parameters) of an X line whose model is a MOS, else None."""
    words = line.split()
    if not words or not words[0][:1].lower() == "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1].lower() not in MOS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"a MOS instance needs four nets: {line}")
    parameters = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a MOS instance without {key}: {line}")
    return words[0], positional[:4], positional[4].lower(), parameters


def schematic_devices(text, cell="lesca_dco_core"):
    """Top-level MOS devices of one subcircuit of a schematic, by (model, gate, bulk, diffusions)."""
    found = re.search(rf"(?msi)^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b", text)
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the schematic")
    names = {}
    for line in joined(found.group(0))[1:]:
        parsed = device(line)
        if parsed:
            name, nets, model, _ = parsed
            key = (model, nets[1].lower(), nets[3].lower(), frozenset((nets[0].lower(), nets[2].lower())))
            names.setdefault(key, []).append(name)
    return names


def merge(extracted, schematic):
    lines = joined(extracted)
    if not any(re.match(r"(?i)^\s*\.subckt\b", line) for line in lines):
        raise NetlistError("the extracted netlist holds no subcircuit")
    groups = OrderedDict()
    first = {}
    for index, line in enumerate(lines):
        parsed = device(line)
        if not parsed:
            continue
        name, nets, model, parameters = parsed
        fingers = int(value(parameters.get("ng", "1")))
        key = (model, nets[1], nets[3], frozenset((nets[0], nets[2])), parameters["l"],
               round(value(parameters["w"]) / fingers, 12), parameters.get("pre_layout", ""))
        groups.setdefault(key, []).append((name, nets, parameters, fingers))
        first.setdefault(key, index)

    named = schematic_devices(schematic)
    merged_keys = {}
    for key in groups:
        short = (key[0], key[1].lower(), key[2].lower(), frozenset(net.lower() for net in key[3]))
        merged_keys.setdefault(short, []).append(key)

    out = {}
    for key, members in groups.items():
        model, gate, bulk, _, length, finger, pre_layout = key
        drain, source = members[0][1][0], members[0][1][2]
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, nets, parameters, _ in members:
            swapped = nets[0] != drain
            for side, other in (("d", "s"), ("s", "d")):
                target = other if swapped else side
                totals["a" + target] += value(parameters.get("a" + side, "0"))
                totals["p" + target] += value(parameters.get("p" + side, "0"))
        fingers = sum(member[3] for member in members)
        short = (model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())))
        candidates = named.get(short, [])
        name = candidates[0] if len(candidates) == 1 and len(merged_keys[short]) == 1 else members[0][0]
        text = (f"{name} {drain} {gate} {source} {bulk} {model} w={finger * fingers * 1e6:.6g}u l={length} "
                f"ng={fingers} ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} "
                f"ps={totals['ps']:.6g}")
        if pre_layout:
            text += f" pre_layout={pre_layout}"
        out[first[key]] = text

    result = []
    for index, line in enumerate(lines):
        if index in out:
            result.append(out[index])
        elif device(line) is None:
            result.append(line)
    return result


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    extracted, schematic, target = (Path(argument) for argument in arguments)
    try:
        lines = merge(extracted.read_text(), schematic.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = [f"* Generated by tools/merge_fingers.py from {extracted.name}, Magic's extraction of the drawn",
              "* layout. Do not edit."]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
