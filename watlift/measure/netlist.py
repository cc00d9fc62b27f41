import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasureError

KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("nmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__nfet_01v8_lvt": ("nmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__special_nfet_01v8": ("nmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__pfet_01v8": ("pmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__pfet_01v8_hvt": ("pmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__special_pfet_01v8_hvt": ("pmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__pfet_01v8_lvt": ("pmos", ("d", "g", "s", "b")),
    "sky130_fd_pr__cap_mim_m3_1": ("mim", ("c0", "c1")),
    "sky130_fd_pr__cap_mim_m3_2": ("mim", ("c0", "c1")),
    "sky130_fd_pr__res_high_po": ("resistor", ("r0", "r1", "b")),
    "sky130_fd_pr__res_generic_po": ("resistor", ("r0", "r1")),
}
for _width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
    KIT_DEVICES[f"sky130_fd_pr__res_high_po_{_width}"] = ("resistor", ("r0", "r1", "b"))

GROUND_NETS = ("0", "gnd")
MAX_DEPTH = 64


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    terminals: dict


@dataclass
class Instance:
    name: str
    nets: list
    subcircuit: str
    origin: str


@dataclass
class Scope:
    name: str
    ports: list
    origin: str
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    top: Scope
    subcircuits: dict
    globals: set


# READING

def _is_kit_file(path):
    kit_root = os.environ.get("PDK_ROOT")
    if kit_root and Path(path).resolve().is_relative_to(Path(kit_root).resolve()):
        return True
    return any(part in ("libs.tech", "libs.ref") for part in Path(path).parts)


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$", line, maxsplit=1)[0]
    return line.rstrip()


def _tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quoted = False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif character == "{" and not quoted:
            depth += 1
        elif character == "}" and not quoted:
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if current:
        tokens.append(current)
    return tokens


def _statements(path, title):
    try:
        text = Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = _strip_comment(line)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not statements:
                raise MeasureError(f"{path}:{number}: continuation with nothing to continue")
            statements[-1][1] += " " + line.lstrip()[1:]
        else:
            statements.append([number, line.strip()])
    return [(f"{path}:{number}", text) for number, text in statements]


def _include_target(argument, including, folder):
    name = argument.strip("\"'")
    candidates = [Path(name)] if os.path.isabs(name) else [including.parent / name, folder / name]
    if _is_kit_file(candidates[0]):
        return None
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise MeasureError(f"cannot find included file '{name}' (from {including})")


def read_netlist(path):
    path = Path(path)
    folder = path.parent
    top = Scope("", [], str(path))
    netlist = Netlist(top, {}, set())
    _read_file(netlist, path, folder, title=True, chain=[])
    return netlist


def _read_file(netlist, path, folder, title, chain):
    if path.resolve() in chain:
        raise MeasureError(f"{path}: included from itself")
    if len(chain) > MAX_DEPTH:
        raise MeasureError(f"{path}: includes nested too deep")
    chain = chain + [path.resolve()]

    scope = netlist.top
    in_control = False
    for origin, text in _statements(path, title):
        written = _tokens(text)
        tokens = [token.lower() for token in written]
        keyword = tokens[0]

        # CONTROL BLOCK
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue

        # FILES
        if keyword in (".include", ".inc"):
            if len(tokens) != 2:
                raise MeasureError(f"{origin}: unreadable include")
            target = _include_target(written[1], path, folder)
            if target is not None:
                _read_file(netlist, target, folder, title=False, chain=chain)
            continue
        if keyword == ".lib":
            if len(tokens) != 3:
                raise MeasureError(f"{origin}: library sections are not read here")
            continue
        if keyword == ".end":
            break

        # SUBCIRCUITS
        if keyword == ".subckt":
            if scope is not netlist.top:
                raise MeasureError(f"{origin}: subcircuit defined inside '{scope.name}'")
            if len(tokens) < 2:
                raise MeasureError(f"{origin}: subcircuit without a name")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            scope = Scope(tokens[1], ports, origin)
            continue
        if keyword == ".ends":
            if scope is netlist.top:
                raise MeasureError(f"{origin}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1] != scope.name:
                raise MeasureError(f"{origin}: .ends {tokens[1]} closes '{scope.name}'")
            _define(netlist, scope, origin)
            scope = netlist.top
            continue
        if keyword == ".global":
            netlist.globals.update(tokens[1:])
            continue

        # ELEMENTS
        if keyword.startswith("x"):
            positional = []
            for token in tokens[1:]:
                if token == "params:":
                    break
                if "=" not in token:
                    positional.append(token)
            if len(positional) < 2:
                raise MeasureError(f"{origin}: instance '{keyword}' without nets or subcircuit")
            scope.instances.append(Instance(keyword, positional[:-1], positional[-1], origin))
        elif keyword.startswith("m"):
            scope.elements.append((keyword, origin))

    if in_control:
        raise MeasureError(f"{path}: .control without .endc")
    if scope is not netlist.top:
        raise MeasureError(f"{scope.origin}: subcircuit '{scope.name}' has no .ends")


def _define(netlist, scope, origin):
    known = netlist.subcircuits.get(scope.name)
    if known is None:
        netlist.subcircuits[scope.name] = scope
        return
    same = (
        known.ports == scope.ports
        and [(i.name, i.nets, i.subcircuit) for i in known.instances]
        == [(i.name, i.nets, i.subcircuit) for i in scope.instances]
        and [name for name, _ in known.elements] == [name for name, _ in scope.elements]
    )
    if not same:
        raise MeasureError(f"{origin}: subcircuit '{scope.name}' differs from {known.origin}")


# FLATTENING

def _net_resolver(netlist, prefix, ports, nets):
    mapping = dict(zip(ports, nets))

    def resolve(net):
        if net in GROUND_NETS:
            return "0"
        if net in netlist.globals:
            return net
        if net in mapping:
            return mapping[net]
        return f"{prefix}.{net}" if prefix else net

    return resolve


def _expand(netlist, instance, path, nets, stack, devices):
    kit = KIT_DEVICES.get(instance.subcircuit)
    if kit is not None:
        kind, terminals = kit
        if len(nets) != len(terminals):
            raise MeasureError(
                f"{instance.origin}: '{instance.name}' has {len(nets)} nets, "
                f"{instance.subcircuit} takes {len(terminals)}"
            )
        devices.append(Device(path, kind, instance.subcircuit, dict(zip(terminals, nets))))
        return

    scope = netlist.subcircuits.get(instance.subcircuit)
    if scope is None:
        raise MeasureError(f"{instance.origin}: unknown subcircuit '{instance.subcircuit}'")
    if instance.subcircuit in stack:
        chain = " -> ".join(stack + [instance.subcircuit])
        raise MeasureError(f"{instance.origin}: recursive subcircuits {chain}")
    if len(nets) != len(scope.ports):
        raise MeasureError(
            f"{instance.origin}: '{instance.name}' has {len(nets)} nets, "
            f"'{scope.name}' has {len(scope.ports)} ports"
        )
    if scope.elements:
        name, origin = scope.elements[0]
        raise MeasureError(f"{origin}: MOS element '{name}' is not a kit device")

    resolve = _net_resolver(netlist, path, scope.ports, nets)
    for child in scope.instances:
        child_nets = [resolve(net) for net in child.nets]
        _expand(netlist, child, f"{path}.{child.name}", child_nets, stack + [scope.name], devices)


def flatten(netlist_path, instance):
    """Kit devices below a top-level instance (xdut, or a path such as xdut.xcore).

    netlist_path is a run folder (its run.sp is read) or a deck. Nets come back as the
    raw file names them, without v(): ports take the parent's net, inner nets carry the
    instance path, and ground is '0'.
    """
    path = Path(netlist_path)
    if path.is_dir():
        path = path / "run.sp"
    netlist = read_netlist(path)

    parts = instance.lower().split(".")
    scope = netlist.top
    resolve = _net_resolver(netlist, "", [], [])
    stack = []
    for depth, part in enumerate(parts):
        found = [item for item in scope.instances if item.name == part]
        if not found:
            where = f"subcircuit '{scope.name}'" if scope.name else "the top level"
            raise MeasureError(f"{path}: no instance '{part}' in {where}")
        if len(found) > 1:
            raise MeasureError(f"{found[1].origin}: instance '{part}' defined twice")
        current = found[0]
        nets = [resolve(net) for net in current.nets]
        prefix = ".".join(parts[: depth + 1])
        if depth == len(parts) - 1:
            devices = []
            _expand(netlist, current, prefix, nets, stack, devices)
            return devices

        child = netlist.subcircuits.get(current.subcircuit)
        if child is None:
            raise MeasureError(f"{current.origin}: unknown subcircuit '{current.subcircuit}'")
        if len(nets) != len(child.ports):
            raise MeasureError(
                f"{current.origin}: '{current.name}' has {len(nets)} nets, "
                f"'{child.name}' has {len(child.ports)} ports"
            )
        stack = stack + [child.name]
        resolve = _net_resolver(netlist, prefix, child.ports, nets)
        scope = child
