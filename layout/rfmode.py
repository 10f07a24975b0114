import re
import sys

# magic writes the cell without parameters, so a parent that passes rfmode=
# stops ngspice, and every device falls back to the quasi-static model. the
# schematic's rfmode goes back on the .subckt line and on each MOS device.


def main(source, target):
    headers = devices = 0
    lines = []
    for line in open(source).read().splitlines():
        if "rfmode" in line:
            sys.exit(f"rfmode.py: {source} already names rfmode: {line}")
        if line.lower().startswith(".subckt "):
            line += " rfmode=0"
            headers += 1
        elif re.match(r"x\S*\s.*\ssg13_lv_[np]mos\s", line, re.IGNORECASE):
            line += " rfmode={rfmode}"
            devices += 1
        lines.append(line)
    if headers != 1 or devices == 0:
        sys.exit(f"rfmode.py: {source} has {headers} subcircuits and {devices} MOS devices, expected one and some")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rfmode.py MAGIC_NETLIST OUT")
    main(*sys.argv[1:])
