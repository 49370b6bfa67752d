#!/usr/bin/env python3
"""ICP table from the model bench's parameters."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maupil import model  # noqa: E402


def python_text(table):
    lines = ["ICP_TABLE = {"]
    for n in model.RATIOS:
        lines.append(f"    {n}: ({', '.join(str(code) for code in table[n])}),")
    return "\n".join(lines + ["}"])


def verilog_text(table):
    """One localparam a ratio, band 15 first in the concatenation so band 0 is the lowest nibble."""
    lines = []
    for n in model.RATIOS:
        codes = ", ".join(f"4'd{code}" for code in reversed(table[n]))
        lines.append(f"    localparam logic [63:0] ICP_N{n} = {{{codes}}};")
    return "\n".join(lines)


def c_text(table):
    rows = [f"    {{{', '.join(f'{code}u' for code in table[n])}}}" for n in model.RATIOS]
    return "#define MAUPIL_ICP_TABLE { \\\n" + ", \\\n".join(rows) + " \\\n}"


def load_corners(paths):
    return [model.Params.load(path) for path in paths]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", type=Path, help="params_<corner>.json of the model bench")
    args = parser.parse_args()
    corners = load_corners(args.params)

    # Design the table, then show each corner's figures on it
    print("designing the ICP table from " + ", ".join(params.corner for params in corners), file=sys.stderr)
    table = model.design_icp_table(corners)
    for params in corners:
        summary = model.loop_summary(params, table)
        print(f"{params.corner}: bandwidth {summary['bw_min'] / 1e6:.2f} to {summary['bw_max'] / 1e6:.2f} MHz, "
              f"phase margin {summary['pm_min']:.1f} deg", file=sys.stderr)
    print(python_text(table))
    print()
    print(verilog_text(table))
    print()
    print(c_text(table))


if __name__ == "__main__":
    main()
