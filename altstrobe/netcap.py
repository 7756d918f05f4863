"""Wiring capacitance of the extracted PI by class of net: python3 -m altstrobe.netcap [build/extracted/pi.spice]"""

import re
import sys

# CLASSES
# Matched in order against the flat names that the extraction gives (x1/n becomes x1_n).
CLASSES = [
    ("supply", r"vdd|vss"),
    ("bias", r"nbias"),
    ("static", r"l[ed]\d|s[eo][01]b?"),
    ("cmos", r"ph?\d|ck_edge|ck_data|xmix_[ed]_xm(ep|en|op|on)_m[01]?|xmix_[ed]_g(ep|en|op|on)"
             r"|xcv_[ed]_(oa|ob|ga|gb|outb)"),
    ("cml", r"m[ed][pn]|xmix_[ed]_t[eo]|xmix_[ed]_xu\d_src|xcv_[ed]_(tla|tlb|ma|mb)"),
]
ORDER = ["cmos", "cml", "bias", "static", "supply", "floating"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read(path):
    """Capacitors as (net, net, farad) and the nets that the extraction left floating."""
    lines = []
    for raw in open(path):
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw:
            lines.append(raw)
    caps, floating = [], set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        head = words[0].lower()
        if head.startswith("*") or head in (".subckt", ".ends", ".end"):
            continue
        if head.startswith("c") and len(words) >= 4:
            caps.append((words[1], words[2], value(words[3])))
        elif head.startswith("rfloat") and len(words) == 4 and words[2] == "0":
            floating.add(words[1])
        elif head.startswith(("x", "m")):
            continue
        else:
            raise ValueError(f"{path}: line {number} not understood: {line[:80]}")
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps, floating


def classify(net, floating=()):
    if net in floating:
        return "floating"
    for name, pattern in CLASSES:
        if re.fullmatch(pattern, net):
            return name
    raise ValueError(f"net {net} belongs to no class")


def by_net(caps):
    """Total capacitance on each net. A capacitor between two nets counts on both."""
    total = {}
    for a, b, c in caps:
        if a == b or a == "0" or b == "0":
            nets = [a if b == "0" else b]
        else:
            nets = [a, b]
        for net in nets:
            total[net] = total.get(net, 0.0) + c
    return total


def by_class(caps, floating=()):
    sums = {name: 0.0 for name in ORDER}
    count = {name: 0 for name in ORDER}
    for net, c in by_net(caps).items():
        name = classify(net, floating)
        sums[name] += c
        count[name] += 1
    return sums, count


def main(argv):
    paths = [arg for arg in argv[1:] if not arg.startswith("-")]
    path = paths[0] if paths else "build/extracted/pi.spice"
    caps, floating = read(path)
    sums, count = by_class(caps, floating)
    print(f"{'class':<10}{'nets':>6}{'fF':>10}")
    for name in ORDER:
        print(f"{name:<10}{count[name]:>6}{sums[name] * 1e15:>10.1f}")
    if "-v" in argv:
        for net, c in sorted(by_net(caps).items(), key=lambda item: -item[1]):
            print(f"{classify(net, floating):<10}{net:<24}{c * 1e15:>9.2f}")


if __name__ == "__main__":
    main(sys.argv)
