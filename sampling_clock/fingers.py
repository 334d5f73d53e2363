import re
from collections import defaultdict

# Magic writes every finger of a drawn transistor as its own kit device. The kit's models bin by finger width, so
# fingers in parallel (same gate, body, size and the same two channel nets) are one device of nf fingers, with the
# diffusion of each net summed; ngspice then evaluates it once instead of once a finger.
DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) "
                    r"ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) w=(\S+) l=(\S+)\s*$")


class FingerError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        raise FingerError(f"'{text}' is not a plain number in an extracted device") from None


def merge_subckt(lines):
    """One subcircuit's lines, with parallel fingers of kit transistors merged; other lines kept in place."""
    groups = defaultdict(list)
    kept = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, ad, pd, source_area, ps, width, length = match.groups()
        key = (model, gate, body, frozenset((drain, source)), number(width), number(length))
        if key not in groups:
            kept.append(key)
        groups[key].append((name, drain, source, number(ad), number(pd), number(source_area), number(ps)))

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, body, nets, width, length = item
        fingers = groups[item]
        name, drain, source = fingers[0][:3]
        area = defaultdict(float)
        perimeter = defaultdict(float)
        for _, finger_drain, finger_source, ad, pd, source_area, ps in fingers:
            area[finger_drain] += ad
            perimeter[finger_drain] += pd
            area[finger_source] += source_area
            perimeter[finger_source] += ps
        count = len(fingers)
        if drain == source:
            drain_area = source_area_total = area[drain] / 2
            drain_perimeter = source_perimeter = perimeter[drain] / 2
        else:
            drain_area, source_area_total = area[drain], area[source]
            drain_perimeter, source_perimeter = perimeter[drain], perimeter[source]
        merged.append(f"{name} {drain} {gate} {source} {body} {model} ad={drain_area:.6g} pd={drain_perimeter:.6g} "
                      f"as={source_area_total:.6g} ps={source_perimeter:.6g} w={width * count:.6g} l={length:.6g} "
                      f"nf={count}")
    return merged


def merge(text):
    """A netlist with the fingers of every extracted subcircuit merged; subcircuits with no Magic devices are unchanged."""
    out = []
    block = None
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if block is not None:
                raise FingerError(f"nested .subckt at '{line}'")
            block = [line]
        elif lowered.startswith(".ends"):
            if block is None:
                raise FingerError(f"'.ends' without a .subckt at '{line}'")
            out += [block[0], *merge_subckt(block[1:]), line]
            block = None
        elif block is not None:
            block.append(line)
        else:
            out.append(line)
    if block is not None:
        raise FingerError(f"subcircuit '{block[0]}' has no .ends")
    return "\n".join(out) + "\n"
