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
mirror_keys = {"cascode_w", "cascode_l", "bits", "reference", "steered"}
ports = ("DA", "GA", "DB", "GB", "S", "B")


class CheckError(Exception):
    pass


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
    mirror = params.get("generator") == "mirror"
    absent = sorted((case_keys | mirror_keys if mirror else case_keys) - params.keys())
    if absent:
        raise CheckError(f"case file {path} lacks {', '.join(absent)}")
    if params["cell"] != name:
        raise CheckError(f"case file {path} names cell {params['cell']}, not {name}")
    if params["generator"] not in ("ccpair", "mirror"):
        raise CheckError(f"case file {path}: generator {params['generator']} has no geometry check")
    sizes = ("w", "l", "cascode_w", "cascode_l") if mirror else ("w", "l")
    counts = ("segments", "rows", "dummies", "bits", "reference") if mirror else ("segments", "rows", "dummies")
    for key in sizes:
        if not re.fullmatch(r"\d+(\.\d*)?|\.\d+", params[key]) or float(params[key]) <= 0:
            raise CheckError(f"case file {path}: {key} is not a positive number: {params[key]}")
    for key in counts:
        if not re.fullmatch(r"[1-9]\d*", params[key]):
            raise CheckError(f"case file {path}: {key} is not a positive whole number: {params[key]}")
        params[key] = int(params[key])
    if mirror:
        if params["steered"] not in ("0", "1"):
            raise CheckError(f"case file {path}: steered is not 0 or 1: {params['steered']}")
        params["steered"] = params["steered"] == "1"
    return params


# ports of a mirror in the order of its schematic
def mirror_ports(case):
    names = ["G", "VC"]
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


def extract(path, name, ports):
    if not os.path.isfile(path):
        raise CheckError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {str(error).splitlines()[0]}")
    if not layout.has_cell(name):
        raise CheckError(f"GDS {path} has no cell {name}")
    top = layout.cell(name)
    top.flatten(-1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {key: l2n.make_layer(layout.layer(*spec), key) for key, spec in conductors.items()}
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


def is_dummy(device):
    return all(device["nets"][terminal] == {"B"} for terminal in ("S", "G", "D"))


def role(device):
    gate = device["nets"]["G"]
    if gate == {"GA"}:
        return "A"
    if gate == {"GB"}:
        return "B"
    if is_dummy(device):
        return "D"
    return "other"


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


def pair_offset(name, gds_path, devices):
    groups = {}
    for label in ("A", "B"):
        groups[label] = [device for device in devices if role(device) == label]
        if not groups[label]:
            raise CheckError(f"{gds_path}: no device of {name} has its gate on G{label}")
    return distance(centroid(groups["A"]), centroid(groups["B"]))


# R for a lone G label, the branch for a lone output label
def group_of(labels, outputs):
    if labels == {"G"}:
        return "R"
    if len(labels) == 1:
        return outputs.get(next(iter(labels)))
    return None


def mirror_groups(name, gds_path, case, devices):
    outputs = {f"O{1 << bit}": str(1 << bit) for bit in range(case["bits"])}
    groups = ["R", *outputs.values()]
    mirrors = {group: [] for group in groups}
    cascodes = {group: [] for group in groups}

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
                        found.add(group_of(labels, outputs))
            found.discard(None)
            if len(found) == 1:
                mirrors[found.pop()].append(device)
        else:
            found = {group_of(nets[terminal], outputs) for terminal in ("S", "D")}
            if nets["G"] != {"VC"}:
                found.discard("R")
            found.discard(None)
            if len(found) == 1:
                cascodes[found.pop()].append(device)

    for group in groups:
        port = "G" if group == "R" else f"O{group}"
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
        cascode = distance(centroid(cascodes[group]), centroid(cascodes["R"]))
        worst = max(worst, mirror, cascode)
        details.append(f"branch {group}: mirror devices {mirror:.6f} um and cascodes {cascode:.6f} um off the reference")
    return worst, details


# places counts the devices of one dummy segment, tied the devices wholly on
# B that are not dummies
def missing_dummies(case, devices, listed, places, tied):
    dummies = case["dummies"] * places
    expected = case["rows"] * 2 * dummies
    found = 0
    for row in rows_of(devices):
        ends = sorted({*range(min(dummies, len(row))), *range(max(len(row) - dummies, 0), len(row))})
        found += sum(is_dummy(row[index]) and not row[index].get("tied") for index in ends)
    layout_short = max(expected - found, 0)

    # rc extraction splits every net into pieces named NET__*
    listed_dummies = sum(count for nets, count in listed if all(net.split("__")[0].upper() == "B" for net in nets))
    netlist_short = max(expected - (listed_dummies - tied), 0)
    return max(layout_short, netlist_short)


def measure(name, case, gds_path, subckts):
    if name.lower() not in subckts:
        raise CheckError(f"the netlist defines no .subckt {name}")
    listed = netlist_devices(subckts, name)
    if case["generator"] == "mirror":
        devices = extract(gds_path, name, mirror_ports(case))
        mirrors, cascodes = mirror_groups(name, gds_path, case, devices)
        offset, details = mirror_offset(mirrors, cascodes)
        places = 3 if case["steered"] else 2
        tied = 0
        if case["steered"]:
            # every segment of a steered reference has a third place tied to B,
            # right of its cascode, which must not pass for a dummy at a row end
            tied = case["reference"] * case["segments"]
            references = {id(device) for device in cascodes["R"]}
            for row in rows_of(devices):
                for device, neighbour in zip(row, row[1:]):
                    if id(device) in references and is_dummy(neighbour):
                        neighbour["tied"] = True
    else:
        devices = extract(gds_path, name, ports)
        offset, details = pair_offset(name, gds_path, devices), []
        places, tied = 1, 0
    return offset, missing_dummies(case, devices, listed, places, tied), details


def main():
    parser = argparse.ArgumentParser(description="centroid offset and end dummies of common-centroid pairs and binary mirrors")
    parser.add_argument("--cases", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()

    try:
        subckts = read_netlist(arguments.netlist)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = arguments.cells or [original for original, _ in subckts.values()
                                if os.path.isfile(os.path.join(arguments.cases, original + ".case"))]
    if not names:
        print(f"error: no .subckt in {arguments.netlist} has a case file in {arguments.cases}", file=sys.stderr)
        return 1

    failed = 0
    for name in names:
        try:
            case = read_case(os.path.join(arguments.cases, name + ".case"), name)
            offset, missing, details = measure(name, case, os.path.join(arguments.gds, name + ".gds"), subckts)
        except CheckError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"cell {name}")
        print(f"centroid_offset_um = {offset:.6f}")
        for line in details:
            print(line)
        print(f"missing_dummies = {missing}")
        sys.stdout.flush()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
