import os
import re
import sys
from pathlib import Path

PORTS = ["clk", "pg", "in", "ready", "gated_n", "vdd", "vss"]
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def fail(message):
    sys.exit(f"subckt.py: {message}")


def kit_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def main(cdl_path, spice_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    spice_ports = kit_ports(kit / "spice/sky130_fd_sc_hd.spice")
    cdl_ports = kit_ports(kit / "cdl/sky130_fd_sc_hd.cdl")

    # PARSE
    header = None
    ended = False
    instances = []
    for number, line in enumerate(Path(cdl_path).read_text().splitlines(), 1):
        words = line.split()
        where = f"{cdl_path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        if ended:
            fail(f"{where}: line after .ENDS: {line}")
        keyword = words[0].lower()
        if keyword == ".subckt" and header is None:
            header = words[1:]
        elif keyword == ".ends" and header is not None and words[1:] in ([], [header[0]]):
            ended = True
        elif keyword.startswith("x") and header is not None and len(words) >= 3:
            instances.append((where, words[0], words[1:-1], words[-1]))
        else:
            fail(f"{where}: unrecognised line: {line}")
    if header is None or not ended:
        fail(f"{cdl_path}: no complete subcircuit")

    name, *ports = header
    if name != "sequencer" or sorted(ports) != sorted(PORTS[:-2]):
        fail(f"{cdl_path}: unexpected subcircuit .SUBCKT {' '.join(header)}")
    if not instances:
        fail(f"{cdl_path}: no instances")

    # CHECK INSTANCES
    for where, instance, nets, cell in instances:
        if cell not in spice_ports:
            fail(f"{where}: {cell} is not in the kit's SPICE library")
        if spice_ports[cell] != cdl_ports.get(cell):
            fail(f"{where}: kit CDL and SPICE disagree on the pins of {cell}")
        pins = spice_ports[cell]
        if len(nets) != len(pins):
            fail(f"{where}: {instance} has {len(nets)} nets for {len(pins)} pins of {cell}")
        for pin, net in zip(pins, nets):
            if not NET.match(net):
                fail(f"{where}: unexpected net name {net}")
            if RAILS.get(pin, net) != net:
                fail(f"{where}: {instance} pin {pin} is on {net}, not {RAILS[pin]}")
            if pin not in RAILS and net in ("vdd", "vss"):
                fail(f"{where}: {instance} signal pin {pin} is on the supply {net}")

    # WRITE
    lines = [".subckt sequencer " + " ".join(PORTS)]
    lines += [" ".join([instance, *nets, cell]) for _, instance, nets, cell in instances]
    lines.append(".ends sequencer")
    temporary = Path(spice_path + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(spice_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: subckt.py NETLIST.cdl NETLIST.spice")
    main(sys.argv[1], sys.argv[2])
