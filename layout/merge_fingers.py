# Merges Magic's finger transistors into one instance a device, every capacitor kept: one finger's w
# with m=mult=N and the fingers' mean junction areas. Not W summed with nf=N: the kit scales the
# corner's Vth shift by a narrow-width factor of the instance's w, which must stay the finger's.
import re
import sys
from collections import OrderedDict

SIZE = re.compile(r"(\w+)=(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
AREAS = ("ad", "as", "pd", "ps")


def number(text):
    value = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(value.group(1)) * SCALE.get(value.group(2).lower(), 1.0)


def merge(lines):
    devices = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "fet" not in line:
            out.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        size = dict(SIZE.findall(" ".join(words[6:])))
        count = int(number(size.get("nf", "1")))
        finger = number(size["w"]) / count
        key = (model, min(drain, source), gate, max(drain, source), body, size["l"], f"{finger:.6g}")
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "count": 0, "w": finger,
                            **{area: 0.0 for area in AREAS}}
            out.append(key)
        if drain != devices[key]["drain"]:
            size["ad"], size["as"] = size.get("as", "0"), size.get("ad", "0")
            size["pd"], size["ps"] = size.get("ps", "0"), size.get("pd", "0")
        merged = devices[key]
        merged["count"] += count
        for area in AREAS:
            merged[area] += number(size.get(area, "0"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, _, gate, _, body, length, _ = item
            merged = devices[item]
            n = merged["count"]
            mean = " ".join(f"{area}={merged[area] / n:.10g}" for area in AREAS)
            text.append(f"{merged['name']} {merged['drain']} {gate} {merged['source']} {body} {model} "
                        f"w={merged['w']:.10g} l={length} {mean} mult={n} m={n}\n")
        else:
            text.append(item)
    return text


if __name__ == "__main__":
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    with open(sys.argv[2], "w") as target:
        target.writelines(merge(lines))
