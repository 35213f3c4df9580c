"""Sum the extracted capacitors (C elements) of a Magic netlist net by net.

    python3 layout/net_caps.py build/extracted/ibrim_ring.spice [net ...]

Prints, for each net (the nets named, or every net by total): its total (every capacitor on the
net, coupling to other signals counted whole), the part to VDD and VSS, the part to signals, and
its largest parts; then the sum of all C elements. Device junctions (ad/as) are not counted.
"""
import sys
from collections import defaultdict

SUPPLIES = ("VDD", "VSS")


def farads(text):
    """A SPICE value (2.5e-16, 0.25f, 1.2p) in farads."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    text = text.lower().rstrip("f") + "f" if text.lower().endswith("ff") else text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main(path, *nets):
    parts = defaultdict(lambda: defaultdict(float))
    total = 0.0
    for line in open(path):
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        a, b, c = words[1], words[2], farads(words[3]) * 1e15
        total += c
        parts[a][b] += c
        parts[b][a] += c
    names = nets or sorted(parts, key=lambda n: -sum(parts[n].values()))
    print("| net | total, fF | to supplies, fF | to signals, fF | largest parts, fF |")
    print("|---|---|---|---|---|")
    for net in names:
        p = parts.get(net, {})
        t = sum(p.values())
        s = sum(v for k, v in p.items() if k in SUPPLIES)
        big = ", ".join(f"{k} {v:.1f}" for k, v in sorted(p.items(), key=lambda kv: -kv[1])[:4])
        print(f"| {net} | {t:.2f} | {s:.2f} | {t - s:.2f} | {big} |")
    print(f"all C elements: {total:.2f} fF")


if __name__ == "__main__":
    main(*sys.argv[1:])
