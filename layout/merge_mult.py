"""Give every merged device mult equal to its M, and the core's name and port order."""

import re
import sys

source, schematic, target = sys.argv[1:4]

ports = []
with open(schematic) as handle:
    lines = handle.read().replace("\n+", " ").splitlines()
for line in lines:
    words = line.split()
    if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "drocal_core":
        ports = words[2:]

if not ports:
    sys.exit(f"no drocal_core subcircuit in {schematic}")

text = open(source).read().replace("\n+", " ")
out = []
for line in text.splitlines():
    words = line.split()
    if words and words[0].lower() == ".subckt":
        found = set(words[2:])
        missing = [port for port in ports if port not in found]
        if missing:
            sys.exit(f"ports not in the extracted netlist: {' '.join(missing)}")
        line = ".subckt drocal_core " + " ".join(ports)
    elif words and words[0][0] in "Xx" and "mim" not in line:
        match = re.search(r"\bM=(\d+)", line, re.I)
        count = match.group(1) if match else "1"
        line = re.sub(r"\s+mult=\S+", "", line)
        line = f"{line} mult={count}"
        if not match:
            line += f" M={count}"
    out.append(line)

if not any(line.startswith(".subckt drocal_core ") for line in out):
    sys.exit(f"no subcircuit in {source}")

with open(target, "w") as handle:
    handle.write("\n".join(out) + "\n")
