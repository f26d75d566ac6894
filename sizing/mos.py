DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# diffusion columns of the mos_array layout: 2 x Cnt.f + Cnt.a between gates,
# Cnt.a / 2 + Cnt.c + Cnt.f at the ends of a row
INNER_COLUMN_UM = 0.38
END_COLUMN_UM = 0.34


def column_nets(fingers, dummies):
    """Net of each diffusion column from left to right: drains between odd pairs of fingers."""
    if fingers < 1 or dummies < 0:
        raise ValueError("an array needs one finger at least")
    if dummies and fingers % 2:
        raise ValueError("the finger count must be even where dummies are drawn")
    gates = fingers + 2 * dummies
    nets = []
    for index in range(gates + 1):
        inside = dummies <= index <= dummies + fingers
        nets.append("d" if inside and (index - dummies) % 2 == 1 else "s")
    return nets


def share(index, gates, finger_width):
    """Area (um2) and perimeter (um) of one gate's share of diffusion column index."""
    if index in (0, gates):
        width = END_COLUMN_UM
        return finger_width * width, 2 * (finger_width + width)
    width = INNER_COLUMN_UM
    return finger_width * width / 2, finger_width + width


def fingers_of(name, device, nets, finger_width, length, fingers, dummies=1):
    """Instance lines, one per finger and dummy, each with as, ad, ps and pd."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}")
    columns = column_nets(fingers, dummies)
    gates = fingers + 2 * dummies
    lines = []
    for gate in range(gates):
        left = columns[gate]
        left_area, left_perimeter = share(gate, gates, finger_width)
        right_area, right_perimeter = share(gate + 1, gates, finger_width)
        dummy = gate < dummies or gate >= dummies + fingers
        if dummy:
            side = "l" if gate < dummies else "r"
            number = gate + 1 if side == "l" else gate - dummies - fingers + 1
            label = f"{name}_d{side}" if dummies == 1 else f"{name}_d{side}{number}"
            terminals = (nets["s"], nets["s"], nets["s"], nets["b"])
            drain_area, drain_perimeter = left_area, left_perimeter
            source_area, source_perimeter = right_area, right_perimeter
        else:
            label = f"{name}_f{gate - dummies + 1}"
            terminals = (nets["d"], nets["g"], nets["s"], nets["b"])
            if left == "d":
                drain_area, drain_perimeter = left_area, left_perimeter
                source_area, source_perimeter = right_area, right_perimeter
            else:
                drain_area, drain_perimeter = right_area, right_perimeter
                source_area, source_perimeter = left_area, left_perimeter
        lines.append(
            f"X{label} {' '.join(terminals)} {device} w={finger_width:g}u l={length:g}u ng=1"
            f" as={source_area:.6g}p ad={drain_area:.6g}p ps={source_perimeter:.6g}u pd={drain_perimeter:.6g}u"
        )
    return lines


def parameters(line):
    """The name=value parameters of one instance line written by fingers_of."""
    return dict(field.split("=") for field in line.split()[6:])


def is_finger(line):
    """True for a finger of fingers_of, false for a dummy."""
    return line.split()[0].rsplit("_", 1)[-1].startswith("f")


def lump(lines, size):
    """Merges each run of size fingers of a per-finger netlist into one instance of their summed width and junctions.

    Dummies stay as they are. The search uses this to cut the device count tenfold, and every reported figure
    comes from the per-finger form.
    """
    if size < 1:
        raise ValueError("a lump holds one finger at least")
    merged, run = [], []

    def flush():
        if not run:
            return
        fields = [parameters(line) for line in run]
        head = run[0].split()
        width = sum(float(entry["w"].rstrip("u")) for entry in fields)
        total = {key: sum(float(entry[key].rstrip("pu")) for entry in fields) for key in ("as", "ad", "ps", "pd")}
        merged.append(
            f"{head[0]}_{len(run)} {' '.join(head[1:6])} w={width:g}u l={fields[0]['l']} ng=1"
            f" as={total['as']:.6g}p ad={total['ad']:.6g}p ps={total['ps']:.6g}u pd={total['pd']:.6g}u"
        )
        run.clear()

    for line in lines:
        if not is_finger(line):
            flush()
            merged.append(line)
            continue
        run.append(line)
        if len(run) == size:
            flush()
    flush()
    return merged


def source_diffusion(device, finger_width, length, fingers):
    """Area (um2) and perimeter (um) of an array's source diffusion, the dummies' drains included."""
    lines = fingers_of("m", device, {"d": "d", "g": "g", "s": "s", "b": "b"}, finger_width, length, fingers)
    area = perimeter = 0.0
    for line in lines:
        fields = parameters(line)
        area += float(fields["as"].rstrip("p"))
        perimeter += float(fields["ps"].rstrip("u"))
        # a dummy's drain is tied to the source
        if not is_finger(line):
            area += float(fields["ad"].rstrip("p"))
            perimeter += float(fields["pd"].rstrip("u"))
    return area, perimeter
