NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

LENGTHS = (0.15, 0.3, 1.0)
SWEEP_WIDTH = 5.0
VGS_START = 0.3
VGS_STOP = 1.8
VGS_STEP = 0.05
VGS_POINTS = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1

INVERTER_WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0)  # Wn, with Wp = 2 Wn
INVERTER_LENGTH = 0.15
LOADS_FF = (5, 20, 50, 100, 300)
SOURCE_OHMS = 50
EDGE_PS = 100
HALF_PERIOD_NS = 40
DIFFUSION = 0.29  # contacted source or drain length (um)


def geometry(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_path(instance, model):
    return f"@m.{instance}.m{model}"


def gmid_deck(corner):
    lines = [f"* gm/ID sweep at {corner.name}", corner.header()]
    drain = corner.vdd / 2

    lines.append("* DEVICES")
    lines.append(f"vdn dn 0 {drain:g}")
    lines.append(f"vdp dp 0 {-drain:g}")
    probes = []
    for index, length in enumerate(LENGTHS):
        nfet, pfet = f"xn{index}", f"xp{index}"
        lines.append(f"vgn{index} gn{index} 0 dc 0 ac 1")
        lines.append(f"{nfet} dn gn{index} 0 0 {NFET} w={SWEEP_WIDTH:g} l={length:g} {geometry(SWEEP_WIDTH)}")
        lines.append(f"vgp{index} gp{index} 0 dc 0 ac 1")
        lines.append(f"{pfet} dp gp{index} 0 0 {PFET} w={SWEEP_WIDTH:g} l={length:g} {geometry(SWEEP_WIDTH)}")
        probes.append(("nfet", length, nfet, NFET, f"vgn{index}", 1))
        probes.append(("pfet", length, pfet, PFET, f"vgp{index}", -1))

    # One operating point and one 1 MHz AC point per step. The model's own cgg
    # leaves out overlap capacitance, so Cgg is taken from the AC gate current.
    lines += [".control", "set num_threads=1", "let step = 0", f"while step < {VGS_POINTS}"]
    lines.append(f"  let vgs = {VGS_START:g} + {VGS_STEP:g}*step")
    lines.append("  let vneg = -vgs")
    for _, _, _, _, source, sign in probes:
        value = "$&vgs" if sign > 0 else "$&vneg"
        lines.append(f"  alter {source} dc = {value}")
    lines.append("  op")
    for number, (_, _, instance, model, _, _) in enumerate(probes):
        path = device_path(instance, model)
        lines.append(f"  let gm{number} = {path}[gm]")
        lines.append(f"  let id{number} = abs({path}[id])")
        lines.append(f"  set gm{number} = $&gm{number}")
        lines.append(f"  set id{number} = $&id{number}")
    lines.append("  ac lin 1 1e6 1e6")
    for number, (device, length, _, _, source, _) in enumerate(probes):
        lines.append(f"  let cgg{number} = -imag(i({source}))/(2*pi*1e6)")
        lines.append(f'  echo "ROW {device} {length:g} $&vgs $gm{number} $id{number} $&cgg{number}"')
    lines += ["  destroy all", "  let step = step + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def inverter_deck(corner):
    vdd = corner.vdd
    rise_at = 1.0
    fall_at = rise_at + HALF_PERIOD_NS
    stop = fall_at + HALF_PERIOD_NS
    lines = [f"* inverter delay at {corner.name}", corner.header()]
    lines.append(f"vdd vdd 0 {vdd:g}")

    lines.append("* INVERTERS")
    cases = []
    for size, wn in enumerate(INVERTER_WIDTHS):
        wp = 2 * wn
        for load in LOADS_FF:
            tag = f"{size}_{load}"
            edge = EDGE_PS * 1e-3
            lines.append(f"vs{tag} s{tag} 0 pulse(0 {vdd:g} {rise_at:g}n {edge:g}n {edge:g}n {HALF_PERIOD_NS - edge:g}n 1u)")
            lines.append(f"rs{tag} s{tag} in{tag} {SOURCE_OHMS}")
            lines.append(f"xp{tag} out{tag} in{tag} vdd vdd {PFET} w={wp:g} l={INVERTER_LENGTH:g} {geometry(wp)}")
            lines.append(f"xn{tag} out{tag} in{tag} 0 0 {NFET} w={wn:g} l={INVERTER_LENGTH:g} {geometry(wn)}")
            lines.append(f"cl{tag} out{tag} 0 {load}f")
            cases.append((tag, wn, load))

    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines += [".control", "set num_threads=1", f"tran 2p {stop:g}n 0 20p"]
    for tag, wn, load in cases:
        node_in, node_out = f"v(in{tag})", f"v(out{tag})"
        lines += [
            f"meas tran hl{tag} trig {node_in} val={half:g} rise=1 targ {node_out} val={half:g} fall=1",
            f"meas tran lh{tag} trig {node_in} val={half:g} fall=1 targ {node_out} val={half:g} rise=1",
            f"meas tran sf{tag} trig {node_out} val={high:g} fall=1 targ {node_out} val={low:g} fall=1",
            f"meas tran sr{tag} trig {node_out} val={low:g} rise=1 targ {node_out} val={high:g} rise=1",
            f"meas tran qr{tag} integ i(vs{tag}) from={rise_at - 0.5:g}n to={fall_at - 0.5:g}n",
            f"meas tran qf{tag} integ i(vs{tag}) from={fall_at - 0.5:g}n to={stop:g}n",
            f'echo "ROW {wn:g} {load} $&hl{tag} $&lh{tag} $&sf{tag} $&sr{tag} $&qr{tag} $&qf{tag}"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
