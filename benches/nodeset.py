#------------------------------------------------------------------------------
# nodeset.py  Writes benches/nodeset.spice from an operating point listing
#------------------------------------------------------------------------------
"""Usage: python3 benches/nodeset.py LISTING > benches/nodeset.spice

LISTING is the output of `print all` after an `op` of the dcop bench at slow,
with width set to 200 so that every node takes one line. A listing of the
fallback's own solution does as well, since the levels are rounded to 50 mV
and the bottom plates are left out.
"""
import re
import sys

GRID = 0.05

# The logic (controller buffers, comparator, code lines, the replica's
# window and reset gates), the array bottom plates and the core's inner nodes
# are left out. Each bench sets the logic to its own state, the bottom plates
# sit at 0 V at DC, and the inner nodes of the core are named differently in
# the schematic and in the extracted netlist.
SKIPPED = re.compile(
    r"xdut\.(xd|xcmp\.|xfilter\.xcore\.|r?b[0-5]$)"
    r"|xdut\.xrep\.(xsw\.|xd|rst$|inend$|chopd$)"
    r"|bot[0-5]$"
)
TOP_LEVEL = {"outp", "outn", "vcm", "iref"}


def main():
    rows = []
    for line in open(sys.argv[1]):
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or "#" in fields[0]:
            continue
        node, value = fields[0], float(fields[2])
        if node not in TOP_LEVEL and not node.startswith("xdut."):
            continue
        if SKIPPED.search(node):
            continue
        rows.append((node, round(value / GRID) * GRID))

    width = max(len(node) for node, _ in rows) + 4
    print("*" + "-" * 78)
    print("* nodeset.spice  Starting levels for the DC operating point")
    print("*" + "-" * 78)
    print("* Written by benches/nodeset.py from the dcop bench at slow, on a 50 mV grid.")
    for node, value in rows:
        print(f".nodeset {'v(' + node + ')':<{width}} = {value:5.2f}")


if __name__ == "__main__":
    main()
