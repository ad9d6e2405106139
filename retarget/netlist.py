"""Source netlist against the schematic."""

import re
from pathlib import Path

import klayout.db as kdb

from . import RetargetError

MODELS = {"SG13_LV_NMOS": "nmos", "SG13_LV_PMOS": "pmos"}
MOS = kdb.DeviceClassMOS3Transistor
TERMINALS = {"G": "gate", "S": "source/drain", "D": "source/drain"}
MATCHED = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
SEVERE = (kdb.LogEntryData.Warning, kdb.LogEntryData.Error)


def _um(value):
    return f"{value:.2f}"


class _Reader(kdb.NetlistSpiceReaderDelegate):
    """Reads MOS cards as three-terminal devices, so the floating bulk of a tapless cell is not compared."""

    def element(self, circuit, element, name, model, value, nets, parameters):
        # check the card
        label = element + name
        if element != "M":
            self.error(f"{label}: the source check compares MOS devices only")
        if model not in MODELS:
            self.error(f"{label}: model {model} is not one of {', '.join(MODELS)}")
        sizes = {}
        for key in ("W", "L"):
            size = parameters.get(key)
            if not isinstance(size, float) or size <= 0:
                self.error(f"{label}: {key} must be a positive length, not {size!r}")
            sizes[key] = size * 1e6
        for key in ("M", "NG"):
            if parameters.get(key, 1.0) != 1.0:
                self.error(f"{label}: {key.lower()}={parameters[key]!r}, write each finger as its own device")

        # add the device without its bulk node
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = MOS()
            device_class.name = model
            netlist.add(device_class)
        device = circuit.create_device(device_class, label)
        for terminal, net in zip(("D", "G", "S"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", sizes["W"])
        device.set_parameter("L", sizes["L"])
        return True


def _check_lines(text, path):
    """Reject lines the SPICE reader would skip and a subcircuit left open."""
    depth = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            depth += 1
        elif head == ".ENDS":
            depth -= 1
            if depth < 0:
                raise RetargetError(f"schematic {path}, line {number}: .ENDS without .SUBCKT")
        elif not (head[0].isalpha() or head[0] == "."):
            raise RetargetError(f"schematic {path}, line {number}: not a SPICE line: {line.strip()[:40]!r}")
    if depth:
        raise RetargetError(f"schematic {path}: a .SUBCKT has no .ENDS")


def read_schematic(path, cell):
    """A schematic netlist holding only the cell's subcircuit, with MOS devices only."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RetargetError(f"cannot read schematic {path}: {error}") from error
    _check_lines(text, path)

    # read the cards and find the cell
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(_Reader()))
    except RuntimeError as error:
        message = str(error).splitlines()[0].removesuffix(" in Netlist.read")
        message = re.sub(r" in \S+, line (\d+)$", r", line \1", message)
        raise RetargetError(f"garbled schematic {path}: {message}") from error
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise RetargetError(f"schematic {path} has no subcircuit {cell}")

    # keep the cell alone, so other subcircuits in the file are not compared
    for other in list(netlist.each_circuit()):
        if other.name != circuit.name:
            netlist.remove(other)
    return netlist


def schematic_devices(schematic):
    """Transistors of a schematic: name -> (type, W nm, L nm)."""
    devices = {}
    for device in schematic.top_circuit().each_device():
        kind = MODELS[device.device_class().name]
        devices[device.name] = (kind, round(device.parameter("W") * 1000), round(device.parameter("L") * 1000))
    return devices


def _size(kind, width, length):
    return f"{kind} W={width / 1000:g} um L={length / 1000:g} um"


def table_differences(settings, schematic):
    """Lines naming every transistor that differs between the settings table and the schematic."""
    drawn = {entry.name.upper(): (entry.kind, entry.width, entry.length) for entry in settings.transistors}
    wanted = schematic_devices(schematic)
    problems = []
    for name in sorted(set(drawn) | set(wanted)):
        if name not in wanted:
            problems.append(f"transistor {name} is in the settings but not in the schematic")
        elif name not in drawn:
            problems.append(f"transistor {name} is in the schematic but not in the settings")
        elif drawn[name] != wanted[name]:
            problems.append(f"transistor {name} is {_size(*drawn[name])} in the settings, {_size(*wanted[name])} in the schematic")
    return problems


def _layout(drawn, cell):
    """The source shapes and labels in a KLayout cell, in nm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shapes in drawn.shapes.items():
        index = layout.layer(kdb.LayerInfo(layer))
        for points in shapes:
            top.shapes(index).insert(kdb.Polygon([kdb.Point(x, y) for x, y in points]))
    for label in drawn.labels:
        index = layout.layer(kdb.LayerInfo(label.layer + ".label"))
        top.shapes(index).insert(kdb.Text(label.text, kdb.Trans(label.x, label.y)))
    return layout, top


def extract(drawn, cell):
    """Devices and nets of the source: its circuit, its extractor and the extraction errors."""
    layout, top = _layout(drawn, cell)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return extractor.make_layer(layout.layer(kdb.LayerInfo(name)), name)

    def text(name):
        return extractor.make_text_layer(layout.layer(kdb.LayerInfo(name + ".label")), name + ".label")

    activ, implant, poly, contact, metal1, via1, metal2 = (
        layer(name) for name in ("Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
    )
    metal1_text, metal2_text = text("Metal1"), text("Metal2")

    # derive diffusion and gates
    diffusion = activ - poly
    pgate = (activ & implant) & poly
    ngate = (activ - implant) & poly
    extractor.register(diffusion, "diffusion")
    extractor.register(pgate, "pgate")
    extractor.register(ngate, "ngate")

    # extract MOS devices, P type under pSD
    for gate, model in ((pgate, "SG13_LV_PMOS"), (ngate, "SG13_LV_NMOS")):
        extractor.extract_devices(kdb.DeviceExtractorMOS3Transistor(model), {"SD": diffusion, "G": gate, "P": poly})

    # connect the stack as the kit does
    for region in (diffusion, poly, contact, metal1, via1, metal2):
        extractor.connect(region)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1), (via1, metal2),
                         (metal1, metal1_text), (metal2, metal2_text)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    # keep warnings too, because the MOS extractor drops a gate that does not split its Activ with only a warning
    errors = [entry for entry in extractor.each_log_entry() if entry.severity in SEVERE]
    circuit = extractor.netlist().circuit_by_name(cell)

    # make each labelled net a pin and drop unlabelled islands that touch no device
    for net in list(circuit.each_net()):
        if net.name:
            circuit.connect_pin(circuit.create_pin(net.name), net)
        elif net.terminal_count() == 0:
            circuit.remove_net(net)
    return circuit, extractor, errors


def _gate(extractor, device):
    """The gate shapes of an extracted device."""
    gate = kdb.Region()
    net = device.net_for_terminal(MOS.TERMINAL_G)
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == MOS.TERMINAL_G:
            for shapes in extractor.shapes_of_terminal(reference).values():
                gate += shapes
    return gate


def name_devices(circuit, extractor, settings):
    """Name the source devices after the settings entries whose gate points they hold."""
    problems = []
    gates = {device.id(): _gate(extractor, device) for device in circuit.each_device()}
    for entry in settings.transistors:
        x, y = entry.at
        probe = kdb.Region(kdb.Box(x, y, x + 1, y + 1))
        found = [device for device in circuit.each_device() if not (gates[device.id()] & probe).is_empty()]
        if len(found) != 1:
            problems.append(f"transistor {entry.name} of the settings lies on no source gate")
        elif found[0].name:
            problems.append(f"transistors {found[0].name} and {entry.name} of the settings lie on one gate")
        else:
            found[0].name = entry.name.upper()
    return problems


def _kind(device):
    return MODELS[device.device_class().name]


def _source_device(device):
    if device.name:
        return device.name
    point = device.trans.disp
    return f"gate at ({_um(point.x)}, {_um(point.y)}) um"


def _source_net(net):
    return f"source net {net.name}" if net.name else "an unlabelled source net"


def _terminals(net, describe):
    return {f"{TERMINALS[reference.terminal_def().name]} of {describe(reference.device())}" for reference in net.each_terminal()}


def _listed(terminals):
    return ", ".join(sorted(terminals)) if terminals else "no device"


def _device_nets(device, describe_net):
    gate = describe_net(device.net_for_terminal(MOS.TERMINAL_G))
    channel = sorted(describe_net(device.net_for_terminal(terminal)) for terminal in (MOS.TERMINAL_S, MOS.TERMINAL_D))
    return f"{_kind(device)} with gate on {gate} and source/drain on {channel[0]} and {channel[1]}"


def _source_label(net):
    return net.name or "an unlabelled net"


def _name(item):
    return item.name


def _mismatches(xref, pair):
    """Lines naming the devices and nets that the comparer could not pair."""
    problems = []
    source_only, schematic_only = {}, {}
    for item in xref.each_device_pair(pair):
        mine, theirs = item.first(), item.second()
        if mine and theirs and item.status() in MATCHED:
            continue
        if mine:
            source_only[_source_device(mine)] = _device_nets(mine, _source_label)
        if theirs:
            schematic_only[theirs.name] = _device_nets(theirs, _name)
    for name in sorted(set(source_only) | set(schematic_only)):
        if name in source_only and name in schematic_only:
            problems.append(f"device {name} is {source_only[name]} in the source, {schematic_only[name]} in the schematic")
        elif name in source_only:
            problems.append(f"source {name} ({source_only[name]}) has no match in the schematic")
        else:
            problems.append(f"schematic device {name} ({schematic_only[name]}) has no match in the source")

    for item in xref.each_net_pair(pair):
        if item.status() in MATCHED:
            continue
        mine, theirs = item.first(), item.second()
        if mine and theirs:
            drawn, wanted = _terminals(mine, _source_device), _terminals(theirs, _name)
            parts = []
            if drawn - wanted:
                parts.append(f"also joins {_listed(drawn - wanted)}")
            if wanted - drawn:
                parts.append(f"does not join {_listed(wanted - drawn)}")
            if parts:
                problems.append(f"{_source_net(mine)}, taken for schematic net {theirs.name}, " + " and ".join(parts))
        elif mine:
            problems.append(f"{_source_net(mine)} joining {_listed(_terminals(mine, _source_device))} has no match in the schematic")
        else:
            problems.append(f"schematic net {theirs.name} joining {_listed(_terminals(theirs, _name))} has no match in the source")
    return problems


def compare(circuit, schematic):
    """Lines naming every net and device that differs between the source and the schematic."""
    # pair the two netlists, ignoring sizes
    ignore = kdb.EqualDeviceParameters.ignore(MOS.PARAM_W) + kdb.EqualDeviceParameters.ignore(MOS.PARAM_L)
    for netlist in (circuit.netlist(), schematic):
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = ignore
    comparer = kdb.NetlistComparer()
    comparer.same_circuits(circuit, schematic.top_circuit())
    for model in MODELS:
        mine = circuit.netlist().device_class_by_name(model)
        theirs = schematic.device_class_by_name(model)
        if mine and theirs:
            comparer.same_device_classes(mine, theirs)
    xref = kdb.NetlistCrossReference()
    matched = comparer.compare(circuit.netlist(), schematic, xref)
    pair = next(item for item in xref.each_circuit_pair() if item.first() and item.second())

    # name devices paired across types, which the comparer only warns about
    problems = []
    for item in xref.each_device_pair(pair):
        mine, theirs = item.first(), item.second()
        if mine and theirs and _kind(mine) != _kind(theirs):
            problems.append(f"schematic device {theirs.name} is {_kind(theirs)} but source {_source_device(mine)} is {_kind(mine)}")
    if not matched:
        return problems + _mismatches(xref, pair)

    # hold labels to the schematic's names
    for item in xref.each_net_pair(pair):
        mine, theirs = item.first(), item.second()
        if mine.name and mine.name.upper() != theirs.name.upper():
            problems.append(f"source label {mine.name} lies on the net that the schematic calls {theirs.name}")
        elif not mine.name and theirs.pin_count():
            problems.append(
                f"schematic pin {theirs.name} lies on an unlabelled source net joining {_listed(_terminals(mine, _source_device))}"
            )

    # hold the settings names to the devices they size
    wanted = schematic_devices(schematic)
    for item in xref.each_device_pair(pair):
        mine, theirs = item.first(), item.second()
        if mine.name in wanted and mine.name != theirs.name and wanted[mine.name] != wanted[theirs.name]:
            problems.append(f"transistor {mine.name} of the settings lies on the gate that matches schematic device {theirs.name}")
    return problems


def check(drawn, settings):
    """Stop unless the source's devices and nets equal the schematic's and the transistor table equals its devices."""
    schematic = read_schematic(settings.schematic, settings.cell)

    # stop on a shape the extractor cannot read
    circuit, extractor, errors = extract(drawn, settings.cell)
    if errors:
        lines = []
        for entry in errors:
            box = entry.geometry.bbox()
            lines.append(f"near ({_um(box.center().x)}, {_um(box.center().y)}) um: {entry.message}")
        raise RetargetError(f"{settings.cell}: cannot extract the source:\n  " + "\n  ".join(lines))

    # stop on two labels joined in one net
    joined = sorted(net.name for net in circuit.each_net() if "," in net.name)
    if joined:
        lines = []
        for name in joined:
            labels = name.split(",")
            lines.append(f"the source joins labels {', '.join(labels[:-1])} and {labels[-1]} in one net")
        raise RetargetError(f"{settings.cell}: " + "; ".join(lines))

    # compare the table, the device names and the netlists
    problems = table_differences(settings, schematic)
    problems += name_devices(circuit, extractor, settings)
    problems += compare(circuit, schematic)
    if problems:
        raise RetargetError(
            f"{settings.cell}: the source does not match schematic {settings.schematic}:\n  " + "\n  ".join(problems)
        )
