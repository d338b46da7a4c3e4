import collections
import re
import sys

NETS = ["sump", "sumn", "sref", "vcas", "fbias", "vtrickle"] + [f"x{k}{s}" for k in range(7) for s in "pn"] \
    + [f"xtap{k}_f{s}" for k in range(7) for s in "pn"]


def capacitances(path):
    """Total extracted capacitance of each net in fF, and the part of it to each other net."""
    total = collections.defaultdict(float)
    between = collections.defaultdict(float)
    for line in open(path):
        words = line.split()
        if len(words) < 4 or not re.match(r"[cC]", words[0]):
            continue
        a, b, value = words[1], words[2], float(words[3]) * 1e15
        total[a] += value
        total[b] += value
        between[(a, b)] += value
        between[(b, a)] += value
    return total, between


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tap_array/netlists/tap_array.spice"
    total, between = capacitances(path)
    print(f"{'net':12s} {'total fF':>9s} {'to its pair fF':>15s}")
    for net in NETS:
        pair = re.sub(r"p$", "n", net) if net.endswith("p") else re.sub(r"n$", "p", net)
        print(f"{net:12s} {total[net]:9.1f} {between[(net, pair)] if pair != net else 0.0:15.1f}")


if __name__ == "__main__":
    main()
