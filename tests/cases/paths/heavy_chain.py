# Heavy fanout chain netlist

import re
from pathlib import Path

# the eight stages of fo4_chain, read from its netlist so that the chains stay the same path
STAGE = re.compile(r"^\s*(sg13g2_\w+ u\d+ \(.*\);)$")
STAGES = [match.group(1) for line in Path(__file__).with_name("fo4_chain.v").read_text().splitlines()
          if (match := STAGE.match(line))]
SIDE = 3

# module name by the count of inv_1 behind each side receiver
NETLISTS = {20: "heavy_chain", 80: "heavy80_chain"}


def netlist(fanout=20):
    module = NETLISTS[fanout]
    lines = [
        "// Written by heavy_chain.py; edit that script, not this file.",
        "// The eight stages of fo4_chain without wires. Each inner net also drives three inv_1, each of",
        f"// which drives {fanout} more inv_1 (about {fanout * 3.6:.0f} fF), so the side receivers hardly move",
        "// during their input edge.",
        "",
        f"module {module} (in, high, low, out);",
        "  input in, high, low;",
        "  output out;",
        "  wire " + ", ".join(f"n{net}" for net in range(1, 8)) + ";",
    ]
    for net in range(1, 8):
        for side in range(1, SIDE + 1):
            loads = ", ".join(f"g{net}_{side}_{load}" for load in range(1, fanout + 1))
            lines.append(f"  wire f{net}_{side}, {loads};")
    lines.append("")
    lines += [f"  {stage}" for stage in STAGES]

    # side receivers and their loads
    for net in range(1, 8):
        lines.append("")
        for side in range(1, SIDE + 1):
            lines.append(f"  sg13g2_inv_1 f{net}{side} (.A(n{net}), .Y(f{net}_{side}));")
            for load in range(1, fanout + 1):
                lines.append(f"  sg13g2_inv_1 g{net}{side}_{load} (.A(f{net}_{side}), .Y(g{net}_{side}_{load}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# write each netlist beside this script
if __name__ == "__main__":
    for fanout, module in NETLISTS.items():
        target = Path(__file__).with_name(f"{module}.v")
        target.write_text(netlist(fanout))
        print(f"wrote {target}")
