# Hand estimate of the starved-stage delay

import re
from dataclasses import dataclass
from pathlib import Path

from delay_spice import VDD, BenchError, logical_lines, printed, run_deck, write_run

DECK = Path(__file__).resolve().parent / "delay_estimate.sp"
KIT_DEVICES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)

# Width and length in m of each device of the chain, as drawn by pawtile.primitives.delay and as simulated by
# benches/starved_stage.spice: a stage's switches and current sources, and the NMOS diode on IBIAS (MB1), the
# NMOS that copies it (MB2) and the PMOS diode on VBP (MB3)
SIZES = {"MN": (1e-6, 0.45e-6), "MP": (2e-6, 0.4e-6), "MNS": (1e-6, 2e-6), "MPS": (2e-6, 2e-6),
         "MB1": (1e-6, 2e-6), "MB2": (1e-6, 2e-6), "MB3": (2e-6, 2e-6)}


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"cannot read {text} as a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    def ends(self):
        return {self.drain, self.source}


def circuit(text, top="delay_test"):
    """The kit devices and capacitors of top, flattened, with every net name in upper case."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f".subckt {words[1]} starts inside .subckt {current[0]}")
            ports = [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends outside a .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[2].append(words)
        elif keyword in (".include", ".lib"):
            raise BenchError(f"the estimate reads one netlist file and does not follow {line}")
    if current is not None:
        raise BenchError(f".subckt {current[0]} has no .ends")
    if top not in subcircuits:
        raise BenchError(f"the netlist defines no {top} subcircuit")

    devices, capacitors = [], []

    # Expand the instances down to kit devices
    def expand(name, nets, prefix, depth):
        if depth > 10:
            raise BenchError(f"subcircuits nest more than 10 deep at {prefix}")
        ports, lines = subcircuits[name]
        if len(nets) != len(ports):
            raise BenchError(f"{prefix or top} connects {len(nets)} nets to {name}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nets))

        def net(local):
            local = local.upper()
            return mapping.get(local, prefix + local)

        for words in lines:
            letter = words[0][0].lower()
            if letter == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                model = nodes[-1].lower()
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if model in KIT_DEVICES:
                    if len(nodes) != 5:
                        raise BenchError(f"{prefix}{words[0]} has {len(nodes) - 1} terminals instead of 4")
                    drain, gate, source, _ = (net(node) for node in nodes[:4])
                    if "w" not in parameters or "l" not in parameters:
                        raise BenchError(f"{prefix}{words[0]} has no w or no l")
                    multiplier = number(parameters.get("m", "1"))
                    devices.append(Device(prefix + words[0].upper(), KIT_DEVICES[model], drain, gate, source,
                                          number(parameters["w"]) * multiplier, number(parameters["l"])))
                elif model in subcircuits:
                    expand(model, [net(node) for node in nodes[:-1]], f"{prefix}{words[0].upper()}/", depth + 1)
                else:
                    raise BenchError(f"{prefix}{words[0]} is an instance of {model}, which is neither a kit device "
                                     "nor a subcircuit of the netlist")
            elif letter == "c":
                if len(words) < 4:
                    raise BenchError(f"cannot read capacitor {prefix}{words[0]}")
                capacitors.append((net(words[1]), net(words[2]), number(words[3])))
            elif words[0].startswith("."):
                raise BenchError(f"the estimate does not read {words[0]} inside a subcircuit")
            else:
                raise BenchError(f"{prefix}{words[0]} is an element that the estimate does not read")

    expand(top, list(subcircuits[top][0]), "", 0)
    return devices, capacitors


def check_size(devices, role, where):
    """Refuse devices in role, whose widths add as parallel fingers, unless they come to the size in SIZES."""
    if not devices:
        raise BenchError(f"{where} has no {role}")
    lengths = {device.length for device in devices}
    if len(lengths) != 1:
        raise BenchError(f"the {role} of {where} has fingers of unequal length")
    width, length = sum(device.width for device in devices), lengths.pop()
    expected = SIZES[role]
    if abs(width - expected[0]) > 1e-9 * expected[0] or abs(length - expected[1]) > 1e-9 * expected[1]:
        raise BenchError(f"the {role} of {where} is {width * 1e6:g}/{length * 1e6:g} um, but the estimate assumes "
                         f"{expected[0] * 1e6:g}/{expected[1] * 1e6:g} um")


def single_gate(devices, role):
    gates = {device.gate for device in devices}
    if len(gates) != 1:
        raise BenchError(f"the stages' {role} take their gates from {len(gates)} nets ({', '.join(sorted(gates))}) "
                         "instead of one")
    return gates.pop()


def stages(devices):
    """The output net of each starved stage from IN on, after checking the devices and sizes of the chain."""
    outputs, sources_n, sources_p = [], [], []
    driver = "IN"
    for index in range(1, 4):
        where = f"stage {index} (input {driver})"
        pull_down = [device for device in devices if device.kind == "n" and device.gate == driver]
        pull_up = [device for device in devices if device.kind == "p" and device.gate == driver]
        shared = set().union(*(device.ends() for device in pull_down)) & set().union(*(device.ends() for device in pull_up))
        shared -= set(SUPPLIES)
        if len(shared) != 1:
            raise BenchError(f"{where} has {len(shared)} nets shared by its NMOS and PMOS instead of one output")
        output = shared.pop()

        # Find the current sources below and above
        inner_n = set().union(*(device.ends() for device in pull_down)) - {output, *SUPPLIES}
        inner_p = set().union(*(device.ends() for device in pull_up)) - {output, *SUPPLIES}
        source_n = [device for device in devices if device.kind == "n" and device.ends() & inner_n and "VSS" in device.ends()]
        source_p = [device for device in devices if device.kind == "p" and device.ends() & inner_p and "VDD" in device.ends()]
        for role, group in (("MN", pull_down), ("MP", pull_up), ("MNS", source_n), ("MPS", source_p)):
            check_size(group, role, where)
        sources_n += source_n
        sources_p += source_p
        outputs.append(output)
        driver = output
    if outputs[-1] != "OUT":
        raise BenchError(f"the third stage drives {outputs[-1]}, not OUT")

    # Check the bias mirrors that set the sources' gates
    bias_n, bias_p = single_gate(sources_n, "MNS"), single_gate(sources_p, "MPS")
    if bias_n != "IBIAS":
        raise BenchError(f"the stages' MNS take their gates from {bias_n}, not from IBIAS")
    diode_n = [device for device in devices if device.kind == "n" and device.gate == bias_n and device.ends() == {bias_n, "VSS"}]
    copy_n = [device for device in devices if device.kind == "n" and device.gate == bias_n and device.ends() == {bias_p, "VSS"}]
    diode_p = [device for device in devices if device.kind == "p" and device.gate == bias_p and device.ends() == {bias_p, "VDD"}]
    for role, group in (("MB1", diode_n), ("MB2", copy_n), ("MB3", diode_p)):
        check_size(group, role, "the bias")
    return outputs


def wiring(capacitors, net):
    """All capacitance in F that the netlist's own capacitors put on net, to any other net."""
    return sum(value for first, second, value in capacitors if (first == net) != (second == net))


def operating_points(corner, pre_layout, folder, environment, progress=None):
    """Starved currents, thresholds and node capacitances of a kit-device stage at corner."""
    write_run(folder, DECK, corner, {"dut_pre_layout": pre_layout})
    log = run_deck(folder, DECK, environment, progress)
    where = Path(folder) / "ngspice.log"
    values = printed(log, ("current_p", "current_n", "threshold_up", "threshold_down"), where)

    # Take the two operating points in the order printed, Y low and then Y high
    for name in ("y", "gate_next", "gate_load", "drain"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 2:
            raise BenchError(f"ngspice printed {len(found)} {name} lines instead of two, see {where}")
        values[name] = [float(value) for value in found]
    if not (values["y"][0] < 0.1 * VDD and values["y"][1] > 0.9 * VDD):
        raise BenchError(f"the estimate's stage does not invert (Y = {values['y'][0]:.3f} V and {values['y'][1]:.3f} V), "
                         f"see {where}")
    for name in ("current_p", "current_n"):
        if values[name] <= 0:
            raise BenchError(f"the estimate's stage has {name} = {values[name]:g} A, see {where}")
    return values


def estimate(netlist, corner, folder, edge_ns, environment, extracted, progress=None):
    """The three-stage delay of netlist at corner in ns for each input edge, worked out from a stage's operating points.

    extracted says whether the netlist's devices carry pre_layout=0, with their wiring in capacitors of its own.
    """
    devices, capacitors = circuit(netlist.text)
    outputs = stages(devices)
    points = operating_points(corner, 0 if extracted else 1, folder, environment, progress)

    # Add up the load of each stage output, averaged over the two rails, with the wiring on top
    loads = []
    for output in outputs:
        gate = points["gate_load"] if output == "OUT" else points["gate_next"]
        model = sum(gate[level] + points["drain"][level] for level in (0, 1)) / 2
        loads.append(model + wiring(capacitors, output))

    # Slew each output at its starved current from its rail to the next stage's threshold, and OUT to half VDD
    # The first stage starts when IN reaches its threshold, which the linear input edge puts before or after
    # the crossing of half VDD that the delay is measured from.
    up, down = points["threshold_up"], points["threshold_down"]
    pull_down, pull_up = points["current_n"], points["current_p"]
    edge = edge_ns * 1e-9
    half = VDD / 2
    rise = ((up - half) / VDD * edge + loads[0] * (VDD - down) / pull_down + loads[1] * up / pull_up
            + loads[2] * half / pull_down)
    fall = ((half - down) / VDD * edge + loads[0] * up / pull_up + loads[1] * (VDD - down) / pull_down
            + loads[2] * half / pull_up)
    details = {"outputs": " ".join(outputs), "loads_ff": " ".join(f"{load * 1e15:.3f}" for load in loads),
               "wiring_ff": " ".join(f"{wiring(capacitors, output) * 1e15:.3f}" for output in outputs),
               "current_n_ua": f"{pull_down * 1e6:.4f}", "current_p_ua": f"{pull_up * 1e6:.4f}",
               "threshold_up_v": f"{up:.4f}", "threshold_down_v": f"{down:.4f}"}
    return {"rise": rise * 1e9, "fall": fall * 1e9}, details
