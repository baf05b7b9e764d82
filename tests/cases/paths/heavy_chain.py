# Heavy fanout chain netlist

from pathlib import Path

STAGES = [
    "sg13g2_inv_1 u0 (.A(in), .Y(n1));",
    "sg13g2_nand2_1 u1 (.A(n1), .B(high), .Y(n2));",
    "sg13g2_nor2_1 u2 (.A(low), .B(n2), .Y(n3));",
    "sg13g2_inv_1 u3 (.A(n3), .Y(n4));",
    "sg13g2_nand2_1 u4 (.A(high), .B(n4), .Y(n5));",
    "sg13g2_nor2_1 u5 (.A(n5), .B(low), .Y(n6));",
    "sg13g2_xor2_1 u6 (.A(low), .B(n6), .X(n7));",
    "sg13g2_inv_1 u7 (.A(n7), .Y(out));",
]
SIDE = 3
FANOUT = 20


def netlist():
    lines = [
        "// Written by heavy_chain.py; edit that script, not this file.",
        "// The eight stages of fo4_chain without wires. Each inner net also drives three inv_1, each of",
        f"// which drives {FANOUT} more inv_1 (about 75 fF), so the side receivers hardly move during their",
        "// input edge.",
        "",
        "module heavy_chain (in, high, low, out);",
        "  input in, high, low;",
        "  output out;",
        "  wire " + ", ".join(f"n{net}" for net in range(1, 8)) + ";",
    ]
    for net in range(1, 8):
        for side in range(1, SIDE + 1):
            loads = ", ".join(f"g{net}_{side}_{load}" for load in range(1, FANOUT + 1))
            lines.append(f"  wire f{net}_{side}, {loads};")
    lines.append("")
    lines += [f"  {stage}" for stage in STAGES]

    # side receivers and their loads
    for net in range(1, 8):
        lines.append("")
        for side in range(1, SIDE + 1):
            lines.append(f"  sg13g2_inv_1 f{net}{side} (.A(n{net}), .Y(f{net}_{side}));")
            for load in range(1, FANOUT + 1):
                lines.append(f"  sg13g2_inv_1 g{net}{side}_{load} (.A(f{net}_{side}), .Y(g{net}_{side}_{load}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# write heavy_chain.v beside this script
if __name__ == "__main__":
    target = Path(__file__).with_suffix(".v")
    target.write_text(netlist())
    print(f"wrote {target}")
