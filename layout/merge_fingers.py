# Merges the fingers that Magic extracts as separate transistors back into one device each, as the
# schematic draws them (W the sum, nf the count, junction areas summed), and keeps every capacitor.
# The channel's decks then evaluate one BSIM instance a device instead of one a finger.
import re
import sys
from collections import OrderedDict

SIZE = re.compile(r"(\w+)=(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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
        key = (model, min(drain, source), gate, max(drain, source), body, size["l"], size["w"])
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "nf": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        if drain != devices[key]["drain"]:
            size["ad"], size["as"] = size.get("as", "0"), size.get("ad", "0")
            size["pd"], size["ps"] = size.get("ps", "0"), size.get("pd", "0")
        merged = devices[key]
        merged["nf"] += int(number(size.get("nf", "1")))
        for area in ("ad", "as", "pd", "ps"):
            merged[area] += number(size.get(area, "0"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, _, gate, _, body, length, width = item
            merged = devices[item]
            drain, source = merged["drain"], merged["source"]
            total = number(width) * merged["nf"]
            text.append(f"{merged['name']} {drain} {gate} {source} {body} {model} w={total:g} l={length} "
                        f"nf={merged['nf']} ad={merged['ad']:g} as={merged['as']:g} "
                        f"pd={merged['pd']:g} ps={merged['ps']:g}\n")
        else:
            text.append(item)
    return text


if __name__ == "__main__":
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    with open(sys.argv[2], "w") as target:
        target.writelines(merge(lines))
