# Converts the schematic netlist of darlington_amp into the CDL form read by the kit's KLayout LVS deck.
# Subcircuit calls of kit devices become primitive elements. npn13G2 gets the fixed emitter
# size of the kit's xschem lvs_format (le=0.9u, we=0.07u) but keeps Nx as Nx, as the deck reads it.
import re
import sys

source, target = sys.argv[1:3]
letters = {"npn13g2": "Q", "rppd": "R", "cap_cmim": "C", "sg13_hv_nmos": "M"}
out = []
for line in open(source):
    words = line.split()
    if not words or words[0][0] not in "Xx":
        out.append(line.rstrip("\n"))
        continue
    nodes = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    model = nodes.pop()
    letter = letters[model.lower()]
    name = words[0][1:]
    if name[0].upper() != letter:
        name = letter + name
    if letter == "Q":
        keys = {p.split("=")[0].lower() for p in params}
        params = [p for p in ("le=0.9u", "we=0.07u") if p.split("=")[0] not in keys] + params
        if "m" not in keys:
            params.append("m=1")
    out.append(" ".join([name] + nodes + [model] + params))
open(target, "w").write("\n".join(out) + "\n")
