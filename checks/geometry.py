import argparse
import os
import re
import sys
from fractions import Fraction

import klayout.db as db

conductors = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
stack = [("licon", "tap"), ("licon", "poly"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
label_layers = {"li": 67, "met1": 68, "met2": 69, "met3": 70}
label_purposes = (5, 16)
case_keys = {"cell", "generator", "device", "w", "l", "segments", "rows", "dummies"}
mirror_keys = {"bits", "reference", "steered"}
cascode_keys = {"cascode_w", "cascode_l"}
ring_keys = {"cell", "generator", "type", "width", "contacts", "tub"}
shield_keys = {"cell", "generator", "layer", "length", "width", "spacing", "shield_width", "strap_pitch", "shields", "aggressor"}
respair_keys = {"cell", "generator", "device", "l", "segments", "dummies"}
generator_keys = {"ccpair": case_keys, "mirror": case_keys | mirror_keys, "ring": ring_keys, "shield": shield_keys,
                  "respair": respair_keys}
ports = ("DA", "GA", "DB", "GB", "S", "B")
split_ports = ("DA", "GA", "SA", "DB", "GB", "SB", "B")
respair_ports = ("HA", "LA", "HB", "LB", "B")

# the kit marks the body of a poly resistor with purpose 13 on poly
poly_resistor = (66, 13)

# the tub that layout/assemble.tcl draws around an amplifier's parts
amplifier_tub = {"generator": "ring", "type": "p", "tub": True, "substrate": True}

# rings are loops of tap or of n-well
ring_layers = {"tap": (65, 44), "nwell": (64, 20)}
deep_nwell = (64, 18)

# metal from li1 to met5 with its vias, bottom up; the kit marks a metal
# resistor with purpose 13 on its layer
metal_stack = [("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
               ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)),
               ("met5", (72, 20))]
wire_layers = ("met1", "met2", "met3", "met4")


class CheckError(Exception):
    pass


def positive_number(source, params, key):
    value = params[key]
    if not re.fullmatch(r"\d+(\.\d*)?|\.\d+", value) or float(value) <= 0:
        raise CheckError(f"{source}: {key} is not a positive number: {value}")
    return Fraction(value)


def whole_number(source, params, key):
    if not re.fullmatch(r"[1-9]\d*", params[key]):
        raise CheckError(f"{source}: {key} is not a positive whole number: {params[key]}")
    return int(params[key])


def flag(source, params, key):
    if params[key] not in ("0", "1"):
        raise CheckError(f"{source}: {key} is not 0 or 1: {params[key]}")
    return params[key] == "1"


def read_case(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"case file {path} cannot be read: {error.strerror}")
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise CheckError(f"{path}:{number}: not a key and a value: {line}")
        params[words[0]] = words[1]
    return check_case(f"case file {path}", params, name)


# the values of one case, from a case file or a line of a parts file; name
# is None when any cell will do
def check_case(source, params, name=None):
    if "generator" not in params:
        raise CheckError(f"{source} lacks generator")
    generator = params["generator"]
    if generator not in generator_keys:
        raise CheckError(f"{source}: generator {generator} has no geometry check")
    absent = sorted(generator_keys[generator] - params.keys())
    if absent:
        raise CheckError(f"{source} lacks {', '.join(absent)}")
    if name is not None and params["cell"] != name:
        raise CheckError(f"{source} names cell {params['cell']}, not {name}")

    if generator == "ring":
        if params["type"] not in ("p", "n"):
            raise CheckError(f"{source}: type is neither p nor n: {params['type']}")
        positive_number(source, params, "width")
        params["contacts"] = whole_number(source, params, "contacts")
        params["tub"] = flag(source, params, "tub")
        params["substrate"] = flag(source, params, "substrate") if "substrate" in params else False
        if params["substrate"] and not params["tub"]:
            raise CheckError(f"{source} says substrate 1 without a tub")
        if params["tub"] and params["type"] != "p":
            raise CheckError(f"{source} puts a tub inside an n ring")
        sizes = [key for key in ("inner_w", "inner_h") if key in params]
        if "inner" in params and sizes:
            raise CheckError(f"{source} gives both inner and {', '.join(sizes)}")
        if "inner" not in params:
            if len(sizes) < 2:
                raise CheckError(f"{source} lacks inner, or inner_w and inner_h")
            for key in sizes:
                params[key] = positive_number(source, params, key)
        return params
    if generator == "shield":
        if params["layer"] not in wire_layers:
            raise CheckError(f"{source}: layer {params['layer']} is not one of {', '.join(wire_layers)}")
        for key in ("length", "width", "spacing", "shield_width", "strap_pitch"):
            params[key] = positive_number(source, params, key)
        for key in ("shields", "aggressor"):
            params[key] = flag(source, params, key)
        params["end_resistor"] = flag(source, params, "end_resistor") if "end_resistor" in params else True
        return params
    if generator == "respair":
        positive_number(source, params, "l")
        for key in ("segments", "dummies"):
            params[key] = whole_number(source, params, key)
        # the bars stand in one row
        params["rows"] = 1
        return params

    mirror = generator == "mirror"
    if mirror:
        params["cascodes"] = flag(source, params, "cascodes") if "cascodes" in params else True
        params["regulated"] = flag(source, params, "regulated") if "regulated" in params else False
        absent = sorted(cascode_keys - params.keys()) if params["cascodes"] else []
        if absent:
            raise CheckError(f"{source} lacks {', '.join(absent)}")
    sizes = ("w", "l", "cascode_w", "cascode_l") if mirror and params["cascodes"] else ("w", "l")
    counts = ("segments", "rows", "dummies", "bits", "reference") if mirror else ("segments", "rows", "dummies")
    for key in sizes:
        positive_number(source, params, key)
    for key in counts:
        params[key] = whole_number(source, params, key)
    if mirror:
        params["steered"] = flag(source, params, "steered")
        if params["steered"] and not params["cascodes"]:
            raise CheckError(f"{source} says steered 1 with cascodes 0, and a steered mirror needs its cascodes")
    else:
        params.setdefault("sources", "common")
        if params["sources"] not in ("common", "split"):
            raise CheckError(f"{source}: sources is neither common nor split: {params['sources']}")
    return params


def pair_ports(case):
    return split_ports if case["sources"] == "split" else ports


# the parts of an amplifier by name, each a pair's case
def read_parts(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"parts file {path} cannot be read: {error.strerror}")
    parts = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        part, *values = line.split()
        if not values or len(values) % 2:
            raise CheckError(f"{path}:{number}: not a part followed by keys and values: {line}")
        params = dict(zip(values[::2], values[1::2]))
        if len(params) < len(values) // 2:
            raise CheckError(f"{path}:{number}: a key is given twice: {line}")
        if part in parts:
            raise CheckError(f"{path}:{number}: part {part} is given twice")
        case = check_case(f"{path}:{number}", params)
        if case["generator"] not in ("ccpair", "respair"):
            raise CheckError(f"{path}:{number}: part {part} is a {case['generator']}, and an amplifier holds pairs only")
        parts[part] = case
    if not parts:
        raise CheckError(f"parts file {path} lists no part")
    return parts


# ports of a mirror in the order of its schematic
def mirror_ports(case):
    names = ["G"] + (["VC"] if case["cascodes"] else []) + (["RD"] if case["regulated"] else [])
    for bit in range(case["bits"]):
        names.append(f"O{1 << bit}")
        if case["steered"]:
            names += [f"GO{1 << bit}", f"GD{1 << bit}"]
    if case["steered"]:
        names.append("DUMP")
    return tuple(names + ["S", "B"])


# netlist

def spice_lines(path, parents=()):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"netlist {path} cannot be read: {error.strerror}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if include:
            other = os.path.expandvars(include[1])
            if not os.path.isabs(other) and os.path.exists(os.path.join(os.path.dirname(path), other)):
                other = os.path.join(os.path.dirname(path), other)
            if os.path.realpath(other) not in parents:
                lines.extend(spice_lines(other, parents + (os.path.realpath(path),)))
            continue
        lines.append((f"{path}:{number}", line))
    return lines


def read_netlist(path):
    subckts = {}
    current = None
    for where, line in spice_lines(path):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise CheckError(f"{where}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            current = (words[1], [])
        elif first == ".ends":
            if current is None:
                raise CheckError(f"{where}: .ends outside a .subckt")
            subckts.setdefault(current[0].lower(), current)
            current = None
        elif current is not None:
            current[1].append((where, line))
    if current is not None:
        raise CheckError(f"netlist {path}: .subckt {current[0]} has no .ends")
    return subckts


def is_number(word):
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?\w*", word, re.I) is not None


# devices of one subckt as terminal lists with their multiplicity
def netlist_devices(subckts, name):
    devices = []
    for where, line in subckts[name.lower()][1]:
        words = line.split()
        kind = words[0][0].lower()
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        positional, settings = words[:split], words[split:]
        if any(not re.fullmatch(r"[^=]+=[^=]+", word) for word in settings):
            raise CheckError(f"{where}: unparsable parameters: {line}")
        if kind in "cr" and len(positional) == 4 and is_number(positional[3]):
            continue
        if kind == "x" and len(positional) >= 3:
            model = positional[-1].lower()
            nets = positional[1:-1]
            if not model.startswith("sky130_fd_pr__"):
                if model not in subckts:
                    raise CheckError(f"{where}: calls {positional[-1]}, which the netlist does not define")
                continue
            if "fet" not in model:
                continue
            if len(nets) != 4:
                raise CheckError(f"{where}: a transistor needs four terminals: {line}")
        elif kind == "m" and len(positional) == 6:
            nets = positional[1:5]
        else:
            raise CheckError(f"{where}: unparsable line in .subckt {name}: {line}")
        count = 1
        for word in settings:
            key, value = word.split("=")
            if key.lower() == "m":
                if not re.fullmatch(r"[1-9]\d*", value):
                    raise CheckError(f"{where}: multiplier is not a whole number: {line}")
                count = int(value)
        devices.append((nets, count))
    return devices


# layout

# twice the area and six times its first moments, in whole database units
def polygon_moments(polygon):
    area = 0
    sum_x = 0
    sum_y = 0
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
    for points in contours:
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            sum_x += (a.x + b.x) * cross
            sum_y += (a.y + b.y) * cross
    # klayout runs hulls clockwise and holes the other way
    return -area, -sum_x, -sum_y


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {str(error).splitlines()[0]}")
    return layout


def flat_cell(layout, path, name):
    if not layout.has_cell(name):
        raise CheckError(f"GDS {path} has no cell {name}")
    top = layout.cell(name)
    top.flatten(-1, True)
    return top


def read_gds(path, name):
    layout = read_layout(path)
    return layout, flat_cell(layout, path, name)


# the extracted top circuit, once every port is found on exactly one net
def labelled_circuit(l2n, path, name, ports):
    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise CheckError(f"GDS {path}: no circuit was extracted for {name}")
    names = [set(net.name.split(",")) for net in circuit.each_net() if net.name]
    for port in ports:
        if not any(port in labels for labels in names):
            raise CheckError(f"GDS {path}: no net of {name} is labelled {port}")
    for labels in names:
        if len(labels & set(ports)) > 1:
            raise CheckError(f"GDS {path}: one net of {name} carries the labels {', '.join(sorted(labels))}")
    return circuit


# the body of a poly resistor is taken out of poly, so that its heads come
# out as nets of their own
def extract_nets(layout, top, path, name, ports):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {key: l2n.make_layer(layout.layer(*spec), key) for key, spec in conductors.items()}
    regions["poly"] = regions["poly"] - l2n.make_layer(layout.layer(*poly_resistor), "poly_resistor")
    l2n.register(regions["poly"], "poly_conductor")
    gate = regions["poly"] & regions["diff"]
    source_drain = regions["diff"] - regions["poly"]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": source_drain, "G": gate, "P": regions["poly"]})

    for key, region in regions.items():
        if key != "diff":
            l2n.connect(region)
    l2n.connect(source_drain)
    l2n.connect(source_drain, regions["licon"])
    for lower, upper in stack:
        l2n.connect(regions[lower], regions[upper])
    for key, number in label_layers.items():
        for purpose in label_purposes:
            texts = l2n.make_text_layer(layout.layer(number, purpose), f"{key}_text_{purpose}")
            l2n.connect(regions[key], texts)
    l2n.extract_netlist()
    return l2n, regions, labelled_circuit(l2n, path, name, ports)


def extract(layout, top, path, name, ports):
    l2n, regions, circuit = extract_nets(layout, top, path, name, ports)
    scale = Fraction(str(layout.dbu))
    devices = []
    for device in circuit.each_device():
        terminals = {}
        identities = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            terminals[terminal] = set(net.name.split(",")) if net is not None and net.name else set()
            identities[terminal] = net.cluster_id if net is not None else None
        gate_net = device.net_for_terminal(device.device_class().terminal_id("G"))
        shapes = db.Region()
        for reference in gate_net.each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == device.device_class().terminal_id("G"):
                # the extractor files the gate terminal under poly, so take every layer
                for region in l2n.shapes_of_terminal(reference).values():
                    shapes += region
        area = sum_x = sum_y = 0
        for polygon in shapes.each_merged():
            a, x, y = polygon_moments(polygon)
            area += a
            sum_x += x
            sum_y += y
        if area <= 0:
            raise CheckError(f"GDS {path}: a device of {name} has no gate area")
        box = shapes.bbox()
        devices.append({
            "nets": terminals, "ids": identities, "area": area * scale * scale / 2,
            "x": Fraction(sum_x, 3 * area) * scale, "y": Fraction(sum_y, 3 * area) * scale,
            "bottom": box.bottom * scale, "top": box.top * scale,
        })
    return devices


# the bars of a resistor pair, each with the port labels of the nets that
# its heads reach
def resistor_bars(layout, top, path, name):
    l2n, regions, circuit = extract_nets(layout, top, path, name, respair_ports)
    heads = [(set(net.name.split(",")) if net.name else set(), l2n.shapes_of_net(net, regions["poly"], True))
             for net in circuit.each_net()]
    scale = Fraction(str(layout.dbu))
    bodies = layer_region(layout, top, conductors["poly"]) & layer_region(layout, top, poly_resistor)
    bars = []
    for polygon in bodies.merged().each():
        ends = db.Region(polygon).sized(1)
        labels = set()
        for names, shapes in heads:
            if not shapes.interacting(ends).is_empty():
                labels |= names
        area, sum_x, sum_y = polygon_moments(polygon)
        box = polygon.bbox()
        bars.append({
            "nets": {"heads": labels}, "area": area * scale * scale / 2,
            "x": Fraction(sum_x, 3 * area) * scale, "y": Fraction(sum_y, 3 * area) * scale,
            "bottom": box.bottom * scale, "top": box.top * scale,
        })
    if not bars:
        raise CheckError(f"GDS {path}: {name} has no poly resistor body ({poly_resistor[0]}/{poly_resistor[1]} on poly)")
    return bars


def is_dummy(device):
    return all(labels == {"B"} for labels in device["nets"].values())


def role(device):
    gate = device["nets"]["G"]
    if gate == {"GA"}:
        return "A"
    if gate == {"GB"}:
        return "B"
    if is_dummy(device):
        return "D"
    return "other"


# a bar whose heads reach HA or LA is A, one that reaches HB or LB is B
def bar_role(bar):
    heads = bar["nets"]["heads"]
    reach_a = bool(heads & {"HA", "LA"})
    reach_b = bool(heads & {"HB", "LB"})
    if reach_a and not reach_b:
        return "A"
    if reach_b and not reach_a:
        return "B"
    if is_dummy(bar):
        return "D"
    return "other"


gate_groups = {"A": "its gate on GA", "B": "its gate on GB"}
bar_groups = {"A": "a head on HA or LA", "B": "a head on HB or LB"}


def centroid(devices):
    area = sum(device["area"] for device in devices)
    return (sum(device["area"] * device["x"] for device in devices) / area,
            sum(device["area"] * device["y"] for device in devices) / area)


def distance(first, second):
    (ax, ay), (bx, by) = first, second
    return float((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5


# gates whose heights overlap share a row
def rows_of(devices):
    rows = []
    for device in sorted(devices, key=lambda device: device["bottom"]):
        if rows and device["bottom"] < rows[-1]["top"]:
            rows[-1]["devices"].append(device)
            rows[-1]["top"] = max(rows[-1]["top"], device["top"])
        else:
            rows.append({"top": device["top"], "devices": [device]})
    return [sorted(row["devices"], key=lambda device: device["x"]) for row in rows]


# the distance between the centroids of A and B, and the two centroids
def pair_offset(name, gds_path, devices, sort=role, needs=gate_groups):
    centres = {}
    for label in ("A", "B"):
        group = [device for device in devices if sort(device) == label]
        if not group:
            raise CheckError(f"{gds_path}: no device of {name} has {needs[label]}")
        centres[label] = centroid(group)
    return distance(centres["A"], centres["B"]), centres["A"], centres["B"]


# the group whose stack drains into a lone label: R for the reference's
# drain (G, or RD when regulated), the branch for its output
def group_of(labels, drains):
    if len(labels) == 1:
        return drains.get(next(iter(labels)))
    return None


# without cascodes the second dictionary is None
def mirror_groups(name, gds_path, case, devices):
    reference = "RD" if case["regulated"] else "G"
    drains = {reference: "R", **{f"O{1 << bit}": str(1 << bit) for bit in range(case["bits"])}}
    groups = list(drains.values())
    mirrors = {group: [] for group in groups}
    cascodes = {group: [] for group in groups}

    if not case["cascodes"]:
        for device in devices:
            nets = device["nets"]
            found = {group_of(nets[terminal], drains) for terminal in ("S", "D")} - {None}
            if nets["G"] == {"G"} and len(found) == 1:
                mirrors[found.pop()].append(device)
        for group, port in zip(groups, drains):
            if not mirrors[group]:
                raise CheckError(f"{gds_path}: no device of {name} with its gate on G drains into {port}")
        return mirrors, None

    # each net with the far terminal of every device whose source or drain is on it
    far_ends = {}
    for device in devices:
        for near, far in (("S", "D"), ("D", "S")):
            far_ends.setdefault(device["ids"][near], []).append((device, device["nets"][far]))

    # a device that reaches two groups belongs to neither
    for device in devices:
        nets = device["nets"]
        if nets["G"] == {"G"}:
            found = set()
            for terminal in ("S", "D"):
                if nets[terminal] or device["ids"][terminal] is None:
                    continue
                for other, labels in far_ends[device["ids"][terminal]]:
                    if other is not device:
                        found.add(group_of(labels, drains))
            found.discard(None)
            if len(found) == 1:
                mirrors[found.pop()].append(device)
        else:
            found = {group_of(nets[terminal], drains) for terminal in ("S", "D")}
            if nets["G"] != {"VC"}:
                found.discard("R")
            found.discard(None)
            if len(found) == 1:
                cascodes[found.pop()].append(device)

    for group, port in zip(groups, drains):
        if not mirrors[group]:
            raise CheckError(f"{gds_path}: no device of {name} with its gate on G has a cascode to {port}")
        if not cascodes[group]:
            gate = " and its gate on VC" if group == "R" else ""
            raise CheckError(f"{gds_path}: no cascode of {name} has a terminal on {port}{gate}")
    return mirrors, cascodes


def mirror_offset(mirrors, cascodes):
    worst = 0.0
    details = []
    for group in mirrors:
        if group == "R":
            continue
        mirror = distance(centroid(mirrors[group]), centroid(mirrors["R"]))
        if cascodes is None:
            worst = max(worst, mirror)
            details.append(f"branch {group}: mirror devices {mirror:.6f} um off the reference")
            continue
        cascode = distance(centroid(cascodes[group]), centroid(cascodes["R"]))
        worst = max(worst, mirror, cascode)
        details.append(f"branch {group}: mirror devices {mirror:.6f} um and cascodes {cascode:.6f} um off the reference")
    return worst, details


# places counts the devices of one dummy segment, tied the devices wholly on
# B that are not dummies; listed is None when no netlist of the cell exists
def missing_dummies(case, devices, listed, places, tied):
    dummies = case["dummies"] * places
    expected = case["rows"] * 2 * dummies
    found = 0
    for row in rows_of(devices):
        ends = sorted({*range(min(dummies, len(row))), *range(max(len(row) - dummies, 0), len(row))})
        found += sum(is_dummy(row[index]) and not row[index].get("tied") for index in ends)
    layout_short = max(expected - found, 0)
    if listed is None:
        return layout_short

    # rc extraction splits every net into pieces named NET__*
    listed_dummies = sum(count for nets, count in listed if all(net.split("__")[0].upper() == "B" for net in nets))
    netlist_short = max(expected - (listed_dummies - tied), 0)
    return max(layout_short, netlist_short)


# rings

def layer_region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


# rings of each layer that the case draws, its inner case's included
def expected_rings(case, folder):
    if case["generator"] in ("ccpair", "mirror", "respair"):
        return {"tap": 1, "nwell": 0}
    expected = {"tap": 1 + case["tub"] + case["substrate"], "nwell": (case["type"] == "n") + case["tub"]}
    if "inner" in case:
        inner = read_case(os.path.join(folder, case["inner"] + ".case"), case["inner"])
        if inner["generator"] not in ("ccpair", "mirror"):
            raise CheckError(f"inner case {case['inner']} is a {inner['generator']}, not a pair or a mirror")
        for key, count in expected_rings(inner, folder).items():
            expected[key] += count
    return expected


# gates and poly resistor bodies
def device_region(layout, top):
    poly = layer_region(layout, top, conductors["poly"])
    return (poly & layer_region(layout, top, conductors["diff"])) + (poly & layer_region(layout, top, poly_resistor))


# every device, or a point at the centre of a ring cell that holds none
def ring_targets(layout, top, path, case):
    if case["generator"] == "ring" and "inner" not in case:
        centre = top.bbox().center()
        return db.Region(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))
    devices = device_region(layout, top)
    if devices.is_empty():
        raise CheckError(f"GDS {path}: {case['cell']} has no gate for its rings to enclose")
    return devices


def open_rings(layout, top, path, case, folder):
    tub = case["generator"] == "ring" and case["tub"]
    return rings_short(layout, top, path, expected_rings(case, folder), ring_targets(layout, top, path, case), tub)


# a loop is closed when the holes of one merged polygon hold every target
def rings_short(layout, top, path, expected, targets, tub):
    deep = layer_region(layout, top, deep_nwell)
    missing = 0
    for key, spec in ring_layers.items():
        closed = 0
        for polygon in layer_region(layout, top, spec).merged().each():
            if polygon.holes() == 0:
                continue
            holes = db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
            if not (targets - holes).is_empty():
                continue
            # the tub's floor must fill the hole and reach under the well
            # ring all around, so the hole grown by one unit must lie in it
            if key == "nwell" and tub and not (holes.sized(1) - deep).is_empty():
                continue
            closed += 1
        if closed > expected[key]:
            raise CheckError(f"GDS {path}: {closed} closed loops of {key} {spec[0]}/{spec[1]} enclose the cell's devices, "
                             f"and {expected[key]} are drawn")
        missing += expected[key] - closed
    return missing


# shields

# the cut layer is taken out of the wire's layer, and contacts adds licon
# under li1 but not what it lands on
def metal_netlist(layout, top, case, cut=None, contacts=False):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = ([("licon", conductors["licon"])] if contacts else []) + metal_stack
    regions = []
    for key, (number, purpose) in layers:
        region = l2n.make_layer(layout.layer(number, purpose), key)
        if purpose == 20:
            region = region - l2n.make_layer(layout.layer(number, 13), f"{key}_resistor")
            if key == case["layer"] and cut is not None:
                region = region - l2n.make_layer(cut, "cut")
            l2n.register(region, f"{key}_conductor")
        regions.append((key, region))
    for index, (key, region) in enumerate(regions):
        l2n.connect(region)
        if index:
            l2n.connect(regions[index - 1][1], region)
    for key, (number, purpose) in metal_stack:
        if purpose != 20:
            continue
        for text_purpose in label_purposes:
            texts = l2n.make_text_layer(layout.layer(number, text_purpose), f"{key}_text_{text_purpose}")
            l2n.connect(dict(regions)[key], texts)
    l2n.extract_netlist()
    return l2n, dict(regions)


# metal of the wire's layer on nets that reach tap or diffusion through licon
def tied_metal(layout, top, path, name, case):
    l2n, regions = metal_netlist(layout, top, case, contacts=True)
    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise CheckError(f"GDS {path}: no circuit was extracted for {name}")
    below = layer_region(layout, top, conductors["tap"]) + layer_region(layout, top, conductors["diff"])
    tied = db.Region()
    for net in circuit.each_net():
        if not (l2n.shapes_of_net(net, regions["licon"], True) & below).is_empty():
            tied += l2n.shapes_of_net(net, regions[case["layer"]], True)
    return tied


def shield_figures(layout, top, path, name, case):
    if not case["shields"]:
        raise CheckError(f"the case of {name} says shields 0, so there is no shield to judge")
    scale = Fraction(str(layout.dbu))
    length = round(case["length"] / scale)
    inner = round((case["width"] / 2 + case["spacing"]) / scale)
    outer = inner + round(case["shield_width"] / scale)
    bands = {"above": db.Box(0, inner, length, outer), "below": db.Box(0, -outer, length, -inner)}
    tied = tied_metal(layout, top, path, name, case)

    # the bands are cut out of the wire's layer, so that no path to G runs
    # along a shield from one strap to another
    cut = layout.layer(db.LayerInfo())
    for box in bands.values():
        top.shapes(cut).insert(box)
    l2n, regions = metal_netlist(layout, top, case, cut)
    shield_ports = ["W", "G"] + (["WB"] if case["end_resistor"] else []) + (["A"] if case["aggressor"] else [])
    circuit = labelled_circuit(l2n, path, name, shield_ports)
    ground = next(net for net in circuit.each_net() if net.name and "G" in net.name.split(","))

    # strap ends on the shield: ground metal of the wire's layer touching it,
    # and ground vias landing on it from either side
    keys = [key for key, _ in metal_stack]
    wire = keys.index(case["layer"])
    ground_wire = l2n.shapes_of_net(ground, regions[case["layer"]], True).merged()
    ground_vias = db.Region()
    for index in (wire - 1, wire + 1):
        if 0 <= index < len(keys):
            ground_vias += l2n.shapes_of_net(ground, regions[keys[index]], True)

    number = metal_stack[wire][1][0]
    metal = layer_region(layout, top, (number, 20)) - layer_region(layout, top, (number, 13))
    longest = Fraction(0)
    floating = 0
    details = []
    for side, band in bands.items():
        pieces = (metal & db.Region(band)).merged()
        if pieces.is_empty():
            raise CheckError(f"GDS {path}: {name} has no metal in the band of the shield {side} the wire")
        for piece in pieces.each():
            shield = db.Region(piece)
            centres = []
            for polygon, grow in [(polygon, 1) for polygon in ground_wire.each()] + [(polygon, 0) for polygon in ground_vias.each()]:
                # a stub only touches the shield, so it is grown by one unit
                # to meet it and the contact is then clipped to the stub
                contact = db.Region(polygon).sized(grow) & shield
                if not contact.is_empty():
                    left = max(contact.bbox().left, polygon.bbox().left)
                    right = min(contact.bbox().right, polygon.bbox().right)
                    centres.append(Fraction(left + right, 2))
            left, right = piece.bbox().left, piece.bbox().right
            if centres:
                points = [left] + sorted(centres) + [right]
                run = max(b - a for a, b in zip(points, points[1:]))
            else:
                run = right - left
            reaches = not shield.interacting(tied).is_empty()
            if reaches or not centres:
                floating += 1
            longest = max(longest, run)
            details.append(f"shield {side} the wire from x {float(left * scale):.3f} to {float(right * scale):.3f} um: "
                           f"{len(centres)} straps to G, longest run {float(run * scale):.3f} um"
                           + (", tied to tap or diffusion" if reaches else ""))

        # a piece is connected, so its bounding box spans its reach along x
        covered = 0
        reach = 0
        for left, right in sorted((piece.bbox().left, piece.bbox().right) for piece in pieces.each()):
            if right > reach:
                covered += right - max(left, reach)
                reach = right
        if covered < length:
            floating += 1
            details.append(f"shield {side} the wire leaves {float((length - covered) * scale):.3f} um "
                           f"of the wire's {float(length * scale):.3f} um bare")
    return longest * scale, floating, details


def measure(name, case, folder, gds_path, subckts):
    if name.lower() not in subckts:
        raise CheckError(f"the netlist defines no .subckt {name}")
    layout, top = read_gds(gds_path, name)
    if case["generator"] == "shield":
        gap, floating, details = shield_figures(layout, top, gds_path, name, case)
        return details + [f"shield_gap_um = {float(gap):.3f}", f"floating_shields = {floating}"]
    if case["generator"] == "ring":
        return [f"open_rings = {open_rings(layout, top, gds_path, case, folder)}"]

    listed = netlist_devices(subckts, name)
    if case["generator"] == "mirror":
        devices = extract(layout, top, gds_path, name, mirror_ports(case))
        mirrors, cascodes = mirror_groups(name, gds_path, case, devices)
        offset, details = mirror_offset(mirrors, cascodes)
        places = 1 + case["cascodes"] + case["steered"]
        tied = 0
        if case["steered"] and not case["regulated"]:
            # every segment of a steered reference has a third place tied to B,
            # right of its cascode, which must not pass for a dummy at a row end
            # (a regulated reference has a live dump cascode there instead)
            tied = case["reference"] * case["segments"]
            references = {id(device) for device in cascodes["R"]}
            for row in rows_of(devices):
                for device, neighbour in zip(row, row[1:]):
                    if id(device) in references and is_dummy(neighbour):
                        neighbour["tied"] = True
    elif case["generator"] == "respair":
        devices = resistor_bars(layout, top, gds_path, name)
        offset, details = pair_offset(name, gds_path, devices, bar_role, bar_groups)[0], []
        # the netlist check counts transistors, and the pair has none
        listed, places, tied = None, 1, 0
    else:
        devices = extract(layout, top, gds_path, name, pair_ports(case))
        offset, details = pair_offset(name, gds_path, devices)[0], []
        places, tied = 1, 0
    missing = missing_dummies(case, devices, listed, places, tied)
    rings = open_rings(layout, top, gds_path, case, folder)
    return [f"centroid_offset_um = {offset:.6f}", *details, f"missing_dummies = {missing}", f"open_rings = {rings}"]


# a part is measured on its own subcell with its own labels, as the
# primitives are, and the amplifier's netlist has no sheet per part
def measure_part(layout, gds_path, part, case):
    name = case["cell"]
    cell = flat_cell(layout, gds_path, name)
    if case["generator"] == "respair":
        devices = resistor_bars(layout, cell, gds_path, name)
        offset, a, b = pair_offset(name, gds_path, devices, bar_role, bar_groups)
    else:
        devices = extract(layout, cell, gds_path, name, pair_ports(case))
        offset, a, b = pair_offset(name, gds_path, devices)
    missing = missing_dummies(case, devices, None, 1, 0)
    line = (f"part {part} ({name}): A at {float(a[0]):.6f}, {float(a[1]):.6f} um and B at {float(b[0]):.6f}, "
            f"{float(b[1]):.6f} um, {offset:.6f} um apart, {missing} end dummies missing")
    return offset, missing, line


def measure_amplifier(name, parts, gds_path, subckts):
    if name.lower() not in subckts:
        raise CheckError(f"the netlist defines no .subckt {name}")
    layout = read_layout(gds_path)
    if not layout.has_cell(name):
        raise CheckError(f"GDS {gds_path} has no cell {name}")
    top = layout.cell(name)
    placed = {layout.cell(index).name for index in top.called_cells()}
    for part, case in parts.items():
        if case["cell"] not in placed:
            raise CheckError(f"GDS {gds_path}: {name} holds no cell {case['cell']} for part {part}")

    worst = 0.0
    missing = 0
    lines = []
    for part, case in parts.items():
        offset, short, line = measure_part(layout, gds_path, part, case)
        worst = max(worst, offset)
        missing += short
        lines.append(line)

    devices = device_region(layout, top)
    if devices.is_empty():
        raise CheckError(f"GDS {gds_path}: {name} has no gate for its rings to enclose")
    rings = rings_short(layout, top, gds_path, expected_rings(amplifier_tub, None), devices, True)
    outside = devices.merged().not_inside(layer_region(layout, top, deep_nwell).merged()).count()
    return lines + [f"centroid_offset_um = {worst:.6f}", f"missing_dummies = {missing}", f"open_rings = {rings}",
                    f"sa_outside_dnw = {outside}"]


def main():
    parser = argparse.ArgumentParser(description="centroids, end dummies and rings of pairs and mirrors, guard rings, "
                                                 "the straps of wire shields, and the parts and tubs of amplifiers")
    parser.add_argument("--cases", help="folder of the primitives' case files")
    parser.add_argument("--parts", help="folder of the amplifiers' parts files, in place of --cases")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    if (arguments.cases is None) == (arguments.parts is None):
        parser.error("give either --cases or --parts")
    folder, suffix = (arguments.parts, ".parts") if arguments.parts else (arguments.cases, ".case")

    try:
        subckts = read_netlist(arguments.netlist)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = arguments.cells or [original for original, _ in subckts.values()
                                if os.path.isfile(os.path.join(folder, original + suffix))]
    if not names:
        kind = "parts" if arguments.parts else "case"
        print(f"error: no .subckt in {arguments.netlist} has a {kind} file in {folder}", file=sys.stderr)
        return 1

    failed = 0
    for name in names:
        gds_path = os.path.join(arguments.gds, name + ".gds")
        try:
            if arguments.parts:
                lines = measure_amplifier(name, read_parts(os.path.join(folder, name + suffix)), gds_path, subckts)
            else:
                case = read_case(os.path.join(folder, name + suffix), name)
                lines = measure(name, case, folder, gds_path, subckts)
        except CheckError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"cell {name}")
        for line in lines:
            print(line)
        sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
