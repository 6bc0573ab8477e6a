#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  merge_fingers.py  Extracted core with parallel fingers merged
# ------------------------------------------------------------------------------
# Magic writes every gate finger as a device of its own, so the extracted
# amplifier has 106 devices against the schematic's 20 and every bench that
# uses it runs about three times slower. Fingers with the same gate, bulk, L
# and source-drain pair are one device of the schematic's kind: widths, finger
# counts and junction areas add, oriented to the first finger's drain. Devices
# with every terminal on one net (shorted dummies) carry no current and are
# left out, as the comparison leaves them out. Capacitors are kept as written.
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    pairs = dict(item.split("=", 1) for item in text.split())
    needed = {"w", "l", "ad", "as", "pd", "ps"}
    if not needed <= pairs.keys():
        raise NetlistError(f"device without {sorted(needed - pairs.keys())}")
    return pairs


def merge(lines):
    devices = {}
    order = []
    out = []
    dropped = 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        pairs = parameters(rest)
        if pairs.get("m", "1") != "1" or pairs.get("ng", "1") != "1":
            raise NetlistError(f"{name}: expected single fingers from the extraction")
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, pairs["l"], gate, bulk, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": name, "d": drain, "g": gate, "s": source, "b": bulk,
                            "model": model, "l": pairs["l"], "w": 0.0, "ng": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(key)
        device = devices[key]
        flip = drain != device["d"]
        device["w"] += value(pairs["w"])
        device["ng"] += 1
        device["ad"] += value(pairs["as" if flip else "ad"])
        device["as"] += value(pairs["ad" if flip else "as"])
        device["pd"] += value(pairs["ps" if flip else "pd"])
        device["ps"] += value(pairs["pd" if flip else "ps"])

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        d = devices[item]
        text.append(f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} "
                    f"w={d['w']:.6g} l={d['l']} ng={d['ng']} ad={d['ad']:.6g} as={d['as']:.6g} "
                    f"pd={d['pd']:.6g} ps={d['ps']:.6g} pre_layout=0")
    return text, len(order), dropped


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no subcircuit")
    try:
        text, kept, dropped = merge(lines)
    except NetlistError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{sys.argv[2]}: {kept} devices, {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
