import os
import re
import sys
from pathlib import Path

PORTS = ["clk", "pg", "in", "ready", "gated_n", "vdd", "vss"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


def statements(path):
    """Lines of a SPICE or CDL file with continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            joined[-1][1].extend(line[1:].split())
            continue
        words = line.split()
        if words and not words[0].startswith("*"):
            joined.append((number, words))
    return joined


def kit_cells(path):
    """Pins of every subcircuit in a kit netlist, and the names of those with no devices."""
    pins, empty, current = {}, set(), None
    for _, words in statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            empty.add(current)
        elif keyword == ".ends":
            current = None
        elif current is not None:
            empty.discard(current)
    return pins, empty


def read_cdl(path):
    """The one subcircuit of an OpenROAD CDL netlist: its ports and its instances."""
    header, ended, instances = None, False, []
    for number, words in statements(path):
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if ended:
            raise NetlistError(f"{where}: line after .ENDS: {' '.join(words)}")
        if keyword == ".subckt" and header is None:
            header = words[1:]
        elif keyword == ".ends" and header is not None and words[1:] in ([], [header[0]]):
            ended = True
        elif keyword.startswith("x") and header is not None and len(words) >= 3:
            instances.append((where, words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"{where}: unrecognised line: {' '.join(words)}")
    if header is None or not ended:
        raise NetlistError(f"{path}: no complete subcircuit")
    return header, instances


def convert(cdl_path, spice_pins, cdl_pins, empty):
    """Deck lines for the routed netlist, with the cells that hold no devices left out."""
    header, instances = read_cdl(cdl_path)
    name, *ports = header
    if name != "sequencer" or sorted(ports) != sorted(PORTS[:-2] + list(SUPPLIES)):
        raise NetlistError(f"{cdl_path}: unexpected subcircuit .SUBCKT {' '.join(header)}")

    # CHECK INSTANCES
    kept = []
    for where, instance, nets, cell in instances:
        if cell not in spice_pins:
            raise NetlistError(f"{where}: {cell} is not in the kit's SPICE library")
        if spice_pins[cell] != cdl_pins.get(cell):
            raise NetlistError(f"{where}: kit CDL and SPICE disagree on the pins of {cell}")
        pins = spice_pins[cell]
        if len(nets) != len(pins):
            raise NetlistError(f"{where}: {instance} has {len(nets)} nets for {len(pins)} pins of {cell}")
        if not NAME.match(instance):
            raise NetlistError(f"{where}: unexpected instance name {instance}")
        deck_nets = []
        for pin, net in zip(pins, nets):
            if not NAME.match(net) or net in SUPPLIES.values():
                raise NetlistError(f"{where}: unexpected net name {net}")
            deck_net = SUPPLIES.get(net, net)
            if RAILS.get(pin, deck_net) != deck_net:
                raise NetlistError(f"{where}: {instance} pin {pin} is on {net}, not a {RAILS[pin]} rail")
            if pin not in RAILS and net in SUPPLIES:
                raise NetlistError(f"{where}: {instance} signal pin {pin} is on the supply {net}")
            deck_nets.append(deck_net)
        if cell in empty:
            continue
        kept.append(" ".join([instance, *deck_nets, cell]))

    if not kept:
        raise NetlistError(f"{cdl_path}: no instances with devices")
    reached = {net for line in kept for net in line.split()[1:-1]}
    missing = [port for port in PORTS if port not in reached]
    if missing:
        raise NetlistError(f"{cdl_path}: ports {' '.join(missing)} reach no cell")
    return [".subckt sequencer " + " ".join(PORTS), *kept, ".ends sequencer"]


def main(cdl_path, spice_path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    spice_pins, spice_empty = kit_cells(kit / "spice/sky130_fd_sc_hd.spice")
    cdl_pins, cdl_empty = kit_cells(kit / "cdl/sky130_fd_sc_hd.cdl")
    try:
        lines = convert(cdl_path, spice_pins, cdl_pins, spice_empty & cdl_empty)
    except (NetlistError, OSError) as error:
        sys.exit(f"subckt.py: {error}")

    # Replace the deck in one step, because the benches include it while this runs.
    temporary = Path(spice_path + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(spice_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: subckt.py NETLIST.cdl NETLIST.spice")
    main(sys.argv[1], sys.argv[2])
