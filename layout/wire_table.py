import os
import re
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SWITCHING NETS
# A stage output, an inner node, the root and the leaves; the supplies, vctrl,
# the lag's local node and the dummy inputs' open drains are not switching nets.
OUTPUT = re.compile(r"^(root|branch\d+_\d|leaf|rep|grd|ref)")
INNER = re.compile(r"^x\w+_mid_[pn]$")


def wire(path):
    total = defaultdict(float)
    for line in open(path):
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C"):
            value = float(words[3])
            for net in words[1:3]:
                total[net] += value
    return total


def main(path):
    total = wire(path)
    outputs = {net: c for net, c in total.items() if OUTPUT.match(net) and not INNER.match(net)}
    inner = {net: c for net, c in total.items() if INNER.match(net)}
    print("| Net | P side (fF) | N side (fF) | P less N (fF) |")
    print("|---|---|---|---|")
    for net in sorted(outputs):
        if net.endswith("_n") or re.search(r"_n\d$", net):
            continue
        other = net + "_n" if net in ("rep", "grd", "ref") else re.sub(r"_p(\d?)$", r"_n\1", net)
        p, n = outputs[net] * 1e15, outputs.get(other, 0.0) * 1e15
        print("| %s / %s | %.2f | %.2f | %+.2f |" % (net, other, p, n, p - n))
    print()
    print("| Inner nodes | Count | Smallest (fF) | Mean (fF) | Largest (fF) |")
    print("|---|---|---|---|---|")
    schematic = open(os.path.join(ROOT, "cells", "phase_tree.spice")).read()
    kinds = dict(re.findall(r"^(x\w+) .* (stage_lead|stage_lag)$", schematic, re.M))
    for kind in ("stage_lead", "stage_lag"):
        values = sorted(c * 1e15 for net, c in inner.items() if kinds.get(net.rsplit("_mid_", 1)[0]) == kind)
        print("| %s, mid_p and mid_n | %d | %.2f | %.2f | %.2f |"
              % (kind, len(values), values[0], sum(values) / len(values), values[-1]))
    print()
    out_sum = sum(outputs.values()) * 1e15
    inner_sum = sum(inner.values()) * 1e15
    print("Outputs %d nets, %.1f fF (%.2f to %.2f fF); inner nodes %d nets, %.1f fF; switching nets %.1f fF."
          % (len(outputs), out_sum, min(outputs.values()) * 1e15, max(outputs.values()) * 1e15,
             len(inner), inner_sum, out_sum + inner_sum))


if __name__ == "__main__":
    main(sys.argv[1])
