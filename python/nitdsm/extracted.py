import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")


class ExtractedError(Exception):
    pass


def device_key(match):
    drain, gate, source, bulk, model, rest = match.group(2, 3, 4, 5, 6, 7)
    values = dict(PARAMETER.findall(rest))
    if "m" in {name.lower() for name in values}:
        raise ExtractedError(f"{match.group(1)} already has a multiplier")
    drain_side = (drain, values.pop("ad", ""), values.pop("pd", ""))
    source_side = (source, values.pop("as", ""), values.pop("ps", ""))
    # drain and source are interchangeable in the symmetric PSP model, so both orders are one device
    first, second = sorted([drain_side, source_side])
    return model.lower(), gate, bulk, first, second, tuple(sorted(values.items()))


def device_line(name, key, count):
    model, gate, bulk, (drain, ad, pd), (source, as_, ps), values = key
    junctions = [f"{label}={value}" for label, value in (("ad", ad), ("pd", pd), ("as", as_), ("ps", ps)) if value]
    words = [name, drain, gate, source, bulk, model, *junctions, *(f"{k}={v}" for k, v in values)]
    return " ".join(words + ([f"m={count}"] if count > 1 else []))


def merge(text):
    """The netlist with parallel MOSFETs of one geometry as one instance with m, and shorted dummies dropped.

    Every other element, the capacitors among them, is kept as Magic wrote it.
    """
    lines = text.splitlines()
    groups = {}
    names = {}
    kept = []
    inside = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            if inside:
                raise ExtractedError("nested .subckt")
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
            for key, count in groups.items():
                kept.append(device_line(names[key], key, count))
            groups.clear()
        match = MOSFET.match(line) if inside else None
        if not match:
            kept.append(line)
            continue
        if len({match.group(k) for k in (2, 3, 4, 5)}) == 1:
            continue
        key = device_key(match)
        names.setdefault(key, match.group(1))
        groups[key] = groups.get(key, 0) + 1
    if inside:
        raise ExtractedError("a .subckt has no .ends")
    return "\n".join(kept) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m nitdsm.extracted MAGIC_NETLIST OUTPUT")
    source, output = Path(sys.argv[1]), Path(sys.argv[2])
    text = source.read_text()
    merged = merge(text)
    before = sum(1 for line in text.splitlines() if MOSFET.match(line))
    after = sum(1 for line in merged.splitlines() if MOSFET.match(line))
    if after == 0:
        raise SystemExit(f"{source} holds no MOSFET")
    output.write_text(f"* {source.name} with parallel MOSFETs merged by python/nitdsm/extracted.py\n" + merged)
    print(f"{output}: {before} MOSFETs as {after} instances")


if __name__ == "__main__":
    main()
