# ============================================================================
# test_matched.py  matched devices drawn as one instance
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
MATCHED = ("lesca_cml2cmos", "lesca_div2")
MOS     = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


class NetlistError(ValueError):
    """A netlist that the check cannot read."""


# ---------------------------------------------------------------- reader
def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """Lines in lower case, comments dropped and continuations joined."""
    joined = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def transistors(text, name):
    """(instance, model, drain, gate, source, bulk, w, l) of each MOS instance in one subcircuit."""
    found, inside, closed = [], False, False
    for line in cards(text):
        words = line.split()
        if words[0] == ".subckt":
            if inside:
                raise NetlistError(f".subckt {words[1:2]} inside {name}")
            inside = words[1:2] == [name]
        elif words[0] == ".ends" and inside:
            inside, closed = False, True
        elif inside and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if not set(nets) & set(MOS):
                continue
            if len(nets) != 5 or nets[4] not in MOS:
                raise NetlistError(f"{words[0]}: {len(nets) - 1} nets before the model, not 4")
            sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{words[0]}: no w or l")
            found.append((words[0], nets[4], *nets[:4], number(sizes["w"]), number(sizes["l"])))
    if inside or not closed:
        raise NetlistError(f"no complete subcircuit {name}")
    return found


def parallel_instances(devices):
    """Groups of instances that are one device cut into parts.

    Parallel means the same model, w and l, the same gate and bulk, and the same two
    channel nets in either order, since a finger turned round is still in parallel.
    """
    groups = {}
    for instance, model, drain, gate, source, bulk, width, length in devices:
        key = (model, gate, bulk, frozenset((drain, source)), f"{width:.6g}", f"{length:.6g}")
        groups.setdefault(key, []).append(instance)
    return sorted(tuple(sorted(group)) for group in groups.values() if len(group) > 1)


# ---------------------------------------------------------------- product
@pytest.mark.parametrize("block", MATCHED)
def test_matched_block_has_one_instance_a_device(block):
    devices = transistors((ROOT / "spice" / f"{block}.spice").read_text(), block)
    assert len(devices) >= 2
    assert parallel_instances(devices) == []


# ---------------------------------------------------------------- cases
def test_split_inverter_is_flagged():
    devices = transistors((CASES / "matched_parallel.spice").read_text(), "split_inverter")
    assert parallel_instances(devices) == [("xn0", "xn1")]


def test_one_instance_and_its_neighbours_pass():
    devices = transistors((CASES / "matched_single.spice").read_text(), "single_pair")
    assert len(devices) == 6
    assert parallel_instances(devices) == []


def test_known_sizes_are_read():
    devices = transistors((CASES / "matched_single.spice").read_text(), "single_pair")
    sizes = {device[0]: device[6:] for device in devices}
    assert sizes["xn"] == pytest.approx((2e-6, 0.26e-6))
    assert sizes["xpl"] == pytest.approx((20e-6, 0.26e-6))


def test_truncated_case_fails():
    with pytest.raises(NetlistError):
        transistors((CASES / "matched_garbled.spice").read_text(), "cut_short")


@pytest.mark.parametrize("text", [
    ".subckt a d g s b\nxn d g s b sg13_lv_nmos w=2u l=0.13u\n",
    ".subckt a d g s b\nxn d g s b sg13_lv_nmos w=2u\n.ends a\n",
    ".subckt a d g s b\nxn d g s b sg13_lv_nmos w=2x4u l=0.13u\n.ends a\n",
    ".subckt a d g s b\nxn d g s sg13_lv_nmos w=2u l=0.13u\n.ends a\n",
    "+ w=2u\n.subckt a d g s b\n.ends a\n",
    ".subckt b d g s b\nxn d g s b sg13_lv_nmos w=2u l=0.13u\n.ends b\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        transistors(text, "a")
