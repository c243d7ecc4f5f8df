"""Waveform measurements"""

import os
import re
from dataclasses import dataclass

import numpy as np


class WaveformError(Exception):
    pass


HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "variables", "binary", "values")


def vector_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        return match.group(1) + "#branch"
    return name


def _parse_header(handle, path):
    fields = {}
    names = []
    listing = False
    while True:
        line = handle.readline()
        if not line:
            raise WaveformError(f"{path}: header ends before the data")
        text = line.decode("latin-1").rstrip("\r\n")
        if not text.strip():
            continue

        # Read variable lines below "Variables:"
        if listing and text[:1] in " \t":
            parts = text.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise WaveformError(f"{path}: garbled variable line {text!r}")
            names.append(vector_name(parts[1]))
            continue
        listing = False

        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key not in HEADER_KEYS:
            raise WaveformError(f"{path}: unknown header line {text!r}")
        if key in ("binary", "values"):
            break
        if key in ("no. variables", "no. points"):
            try:
                fields[key] = int(value)
            except ValueError:
                raise WaveformError(f"{path}: bad count in {text!r}") from None
        elif key == "variables":
            listing = True
        else:
            fields[key] = value.strip()

    # Check the header against the listing
    for required in ("flags", "no. variables", "no. points"):
        if required not in fields:
            raise WaveformError(f"{path}: header has no {required!r} line")
    if "real" not in fields["flags"].lower():
        raise WaveformError(f"{path}: only real data is read, not {fields['flags']!r}")
    if len(names) != fields["no. variables"]:
        raise WaveformError(f"{path}: {len(names)} variables listed, "
                            f"{fields['no. variables']} declared")
    return fields, names, key


def _ascii_values(handle, path, count, points):
    tokens = handle.read().decode("latin-1").split()
    table = np.empty((points, count))
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise WaveformError(f"{path}: point {point} is out of order")
            position += 1
            for index in range(count):
                table[point, index] = float(tokens[position].split(",")[0])
                position += 1
    except (IndexError, ValueError):
        raise WaveformError(f"{path}: values section is truncated or garbled") from None
    return table


def read_raw(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        fields, names, kind = _parse_header(handle, path)
        count = fields["no. variables"]
        points = fields["no. points"]
        if kind == "binary":
            size = 8 * count * points
            data = handle.read(size)
            if len(data) < size:
                raise WaveformError(f"{path}: binary section is truncated")
            table = np.frombuffer(data, dtype="<f8").reshape(points, count)
        else:
            table = _ascii_values(handle, path, count, points)

    if "time" not in names:
        raise WaveformError(f"{path}: no time vector")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be arrays of the same length, two or more")
    if not start < stop:
        raise WaveformError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start} to {stop} is outside the data "
                            f"({time[0]} to {time[-1]})")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return window_time, window_value


def settled_average(time, value, start, stop):
    window_time, window_value = _window(time, value, start, stop)
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return float(area / (stop - start))


def rise_time(time, value, start, final, band=0.02):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    tolerance = abs(band * final)
    outside = np.abs(value - final) > tolerance
    if outside[-1]:
        raise WaveformError(f"the value ends at {value[-1]:.6g}, outside "
                            f"{final:.6g} +/- {tolerance:.3g}")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]

    # Interpolate the last entry into the band
    before, after = value[last], value[last + 1]
    edge = final + np.sign(before - final) * tolerance
    fraction = (edge - before) / (after - before)
    settle = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(settle - start, 0.0))


def ripple(time, value, start, stop):
    _, window_value = _window(time, value, start, stop)
    return float(window_value.max() - window_value.min())


def step_disturbance(time, value, step, stop, before):
    baseline = settled_average(time, value, before, step)
    _, window_value = _window(time, value, step, stop)
    return float(np.max(np.abs(window_value - baseline)))


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}


@dataclass(frozen=True)
class Junction:
    name: str
    anode: str
    cathode: str


KIT_PREFIX = "sky130_fd_pr__"
GROUND_NAMES = ("0", "gnd")


def _logical_lines(path):
    with open(path, encoding="latin-1") as handle:
        raw_lines = handle.read().splitlines()
    lines = []
    for line in raw_lines:
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WaveformError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _resolve(path, base):
    path = path.strip().strip("'\"")
    root = os.environ.get("ROOT")
    if "$ROOT" in path:
        if root is None:
            raise WaveformError(f"{path}: ROOT is not set")
        path = path.replace("$ROOT", root)
    path = os.path.expandvars(path)
    if not os.path.isabs(path):
        path = os.path.join(base, path)
    return os.path.normpath(path)


def _under_kit(path):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        return False
    kit = os.path.normpath(kit)
    return os.path.commonpath([kit, path]) == kit


def _read_netlist(path, subcircuits, top, globals_, seen):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such netlist")
    if path in seen:
        return
    seen.add(path)
    current = None
    for line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower()

        # Follow project includes, skip the kit
        if keyword == ".include" or keyword == ".inc":
            target = _resolve(line.split(None, 1)[1], os.path.dirname(path))
            if not _under_kit(target):
                _read_netlist(target, subcircuits, top, globals_, seen)
            continue

        lowered = [word.lower() for word in words]
        if keyword == ".subckt":
            if current is not None:
                raise WaveformError(f"{path}: nested .subckt {lowered[1]}")
            ports = [word for word in lowered[2:] if "=" not in word and word != "params:"]
            current = (lowered[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise WaveformError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword == ".global":
            globals_.update(lowered[1:])
        elif keyword == ".end":
            break
        elif keyword[0] in "xdm":
            (current[2] if current is not None else top).append(lowered)
    if current is not None:
        raise WaveformError(f"{path}: .subckt {current[0]} has no .ends")


def _positional(words):
    return [word for word in words if "=" not in word]


@dataclass(frozen=True)
class Netlist:
    devices: list
    junctions: list
    mims: list
    instances: dict


def netlist_devices(path):
    netlist = read_netlist(path)
    return netlist.devices, netlist.junctions


def read_netlist(path):
    subcircuits = {}
    top = []
    globals_ = set(GROUND_NAMES)
    _read_netlist(os.path.abspath(path), subcircuits, top, globals_, set())
    devices = []
    junctions = []
    mims = []
    placed = {}

    def net(name, prefix, ports):
        if name in ports:
            return ports[name]
        if name in GROUND_NAMES:
            return "0"
        if name in globals_:
            return name
        return prefix + name

    def expand(instances, prefix, ports, depth):
        if depth > 50:
            raise WaveformError("subcircuit recursion is too deep")
        for words in instances:
            name = prefix + words[0]
            fields = _positional(words)
            model = fields[-1]
            nodes = [net(node, prefix, ports) for node in fields[1:-1]]

            # Record 1.8 V transistors and their junctions
            if words[0][0] in "xm" and "01v8" in model and ("nfet" in model or "pfet" in model):
                if len(nodes) != 4:
                    raise WaveformError(f"{name}: {model} needs four nodes, has {len(nodes)}")
                device = Device(name, model, *nodes)
                devices.append(device)
                if "nfet" in model:
                    junctions.append(Junction(name + ":drain", device.body, device.drain))
                    junctions.append(Junction(name + ":source", device.body, device.source))
                else:
                    junctions.append(Junction(name + ":drain", device.drain, device.body))
                    junctions.append(Junction(name + ":source", device.source, device.body))
                continue

            # Record MIM capacitors by their two plates
            if model.endswith("cap_mim_m3_1") or model.endswith("cap_mim_m3_2"):
                if len(nodes) < 2:
                    raise WaveformError(f"{name}: a MIM needs two nodes")
                mims.append((name, nodes[0], nodes[1]))
                continue

            # Record diodes, anode first
            if words[0][0] == "d" or (model.startswith(KIT_PREFIX) and "diode" in model):
                if len(nodes) < 2:
                    raise WaveformError(f"{name}: a diode needs two nodes")
                junctions.append(Junction(name, nodes[0], nodes[1]))
                continue

            if words[0][0] != "x" or model.startswith(KIT_PREFIX):
                continue
            if model not in subcircuits:
                raise WaveformError(f"{name}: subcircuit {model} is not defined")
            port_names, body = subcircuits[model]
            if len(port_names) != len(nodes):
                raise WaveformError(f"{name}: {model} has {len(port_names)} ports, "
                                    f"{len(nodes)} nodes are given")
            ports_here = dict(zip(port_names, nodes))
            placed.setdefault(model, []).append((name, ports_here))
            expand(body, name + ".", ports_here, depth + 1)

    expand(top, "", {}, 0)
    return Netlist(devices, junctions, mims, placed)


def tub_junctions(netlist, core="baolift_core", stages=("st1", "st2", "st3")):
    """Each pump tub's p-well over its deep n-well, and the deep n-well over the substrate

    A tub is found as the body of a refill NMOS and the body of a transfer PMOS that share
    a top plate, so the schematic and the flat extracted core read alike."""
    found = netlist.instances.get(core, [])
    if len(found) != 1:
        raise WaveformError(f"expected one {core} instance, found {len(found)}")
    name, ports = found[0]
    chain = set(ports.values()) | {f"{name}.{stage}" for stage in stages} | {"0"}
    inside = [device for device in netlist.devices if device.name.startswith(name + ".")]
    plates = {}
    for device in inside:
        if device.model.endswith("nfet_01v8_lvt"):
            for node in (device.drain, device.source):
                if node not in chain:
                    plates.setdefault(node, set()).add(device.body)
    tubs = set()
    for device in inside:
        if device.model.endswith("pfet_01v8_lvt"):
            for node in (device.drain, device.source):
                for pwell in plates.get(node, ()):
                    tubs.add((pwell, device.body))
    if not tubs:
        raise WaveformError(f"no pump tub found in {name}")
    junctions = []
    for pwell, nwell in sorted(tubs):
        junctions.append(Junction(f"tub {pwell} over {nwell}", pwell, nwell))
    for nwell in sorted({nwell for _, nwell in tubs}):
        junctions.append(Junction(f"substrate under {nwell}", "0", nwell))
    return junctions


def mim_voltage(waves, mims, start=None, stop=None):
    mask = _window_mask(waves, start, stop)
    worst = (-1.0, None)
    for name, top, bottom in mims:
        difference = _net_wave(waves, top) - _net_wave(waves, bottom)
        peak = float(np.max(np.abs(np.broadcast_to(difference, mask.shape)[mask])))
        if peak > worst[0]:
            worst = (peak, name)
    if worst[1] is None:
        raise WaveformError("no MIM capacitors to measure")
    return worst


def crossings(time, value, level, direction=0):
    """Times where value crosses level, rising (1), falling (-1) or either (0)"""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    value = np.asarray(value, dtype=float)
    before, after = value[change], value[change + 1]
    fraction = (level - before) / (after - before)
    return time[change] + fraction * (time[change + 1] - time[change])


def first_rise(time, value, level, start, stop):
    """The first rising crossing of level between start and stop"""
    rises = crossings(time, value, level, direction=1)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) == 0:
        raise WaveformError(f"no rise through {level} between {start} and {stop}")
    return float(rises[0])


def cycle_window(time, phase, level, start, stop, cycles=1):
    """The span between the first and last pumped phase inside start to stop"""
    toggles = crossings(time, phase, level)
    toggles = toggles[(toggles >= start) & (toggles <= stop)]
    if len(toggles) < cycles + 1:
        raise WaveformError(f"{len(toggles)} pumped phases between {start} and {stop}, "
                            f"fewer than the {cycles + 1} that whole cycles need")
    return float(toggles[0]), float(toggles[-1])


def cycle_average(time, value, phase, level, start, stop):
    first, last = cycle_window(time, phase, level, start, stop)
    return settled_average(time, value, first, last)


def returned_charge(time, current, phase, level, start, stop, span):
    """Largest charge flowing back into the source within span after a pumped phase"""
    toggles = crossings(time, phase, level)
    toggles = toggles[(toggles >= start) & (toggles + span <= stop)]
    if len(toggles) == 0:
        raise WaveformError(f"no pumped phase between {start} and {stop}")
    backward = np.minimum(np.asarray(current, dtype=float), 0.0)
    worst = 0.0
    for toggle in toggles:
        window_time, window_value = _window(time, backward, toggle, toggle + span)
        area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
        worst = max(worst, float(-area))
    return worst


def _net_wave(waves, name):
    if name == "0":
        return 0.0
    if name not in waves:
        raise WaveformError(f"net {name!r} is not in the waveforms")
    return np.asarray(waves[name], dtype=float)


def _window_mask(waves, start, stop):
    time = np.asarray(waves["time"], dtype=float)
    mask = np.ones(time.shape, dtype=bool)
    if start is not None:
        mask &= time >= start
    if stop is not None:
        mask &= time <= stop
    if not mask.any():
        raise WaveformError(f"no points between {start} and {stop}")
    return mask


def device_stress(waves, devices, start=None, stop=None):
    mask = _window_mask(waves, start, stop)
    worst = (-1.0, None, None)
    pairs = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
    for device in devices:
        nets = device.terminals()
        for first, second in pairs:
            difference = _net_wave(waves, nets[first]) - _net_wave(waves, nets[second])
            peak = float(np.max(np.abs(np.broadcast_to(difference, mask.shape)[mask])))
            if peak > worst[0]:
                worst = (peak, device.name, (first, second))
    if worst[1] is None:
        raise WaveformError("no devices to measure")
    return worst


def junction_forward_bias(waves, junctions, start=None, stop=None):
    mask = _window_mask(waves, start, stop)
    worst = None
    for junction in junctions:
        bias = _net_wave(waves, junction.anode) - _net_wave(waves, junction.cathode)
        peak = float(np.max(np.broadcast_to(bias, mask.shape)[mask]))
        if worst is None or peak > worst[0]:
            worst = (peak, junction.name)
    if worst is None:
        raise WaveformError("no junctions to measure")
    return worst
