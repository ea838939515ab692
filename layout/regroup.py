# ------------------------------------------------------------------------------
# regroup.py
# Extracted core under the schematic's device names
# ------------------------------------------------------------------------------

import re
import sys
from collections import Counter

extracted, schematic, output = sys.argv[1:4]


def device(words):
    """(model, nets) of a subcircuit device line."""
    model = next(index for index, word in enumerate(words) if "=" in word) - 1
    return words[model].lower(), tuple(word.lower() for word in words[1:model])


# schematic transistors and MIMs by model and nets, where that names exactly one
text = re.sub(r"\n\+", " ", open(schematic).read())
keys = Counter()
names = {}
for line in text.splitlines():
    words = line.split()
    if words and words[0].upper().startswith("X") and any("=" in word for word in words):
        key = device(words)
        if key[0] not in ("npn13g2", "cap_cmim"):
            continue
        keys[key] += 1
        names[key] = words[0]

# Magic gives one device for each npn13G2 unit and numbers every device,
# and the benches probe by the schematic's names (xcore.xq1, xcore.xc4)
counts, lines = Counter(), []
for line in open(extracted):
    words = line.split()
    if words and re.fullmatch(r"X\d+", words[0]) and keys[device(words)] == 1:
        key = device(words)
        if not counts[key]:
            lines.append((key, words))
        counts[key] += 1
    else:
        lines.append(line.rstrip("\n"))

with open(output, "w") as file:
    for line in lines:
        if isinstance(line, tuple):
            key, words = line
            size = f" m={counts[key]}" if counts[key] > 1 else ""
            line = f"{names[key]} {' '.join(words[1:])}{size}"
        file.write(line + "\n")
print(f"regroup: {output}, {sum(counts.values())} devices under {len(counts)} names")
