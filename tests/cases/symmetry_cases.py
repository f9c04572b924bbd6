# Pair symmetry cases

import json
from dataclasses import dataclass, field
from pathlib import Path

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
SMALL = "ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0"


def default_capacitors():
    return [("DIN", "DIP", "1.2f"), ("CK", "DIP", "0.2f"), ("CK", "DIN", "0.2f"), ("DIP", "VDD", "0.5f"), ("DIN", "VDD", "0.5f"),
            ("DIP", "VSS", "2f"), ("DIN", "VSS", "2f"), ("CK", "VSS", "3f")]


def default_devices():
    return [f"DIP CK VSS VSS {NMOS} {SMALL}", f"DIN CK VSS VSS {NMOS} {SMALL}",
            f"VDD CK DIP VDD {PMOS} {SMALL}", f"VDD CK DIN VDD {PMOS} {SMALL}"]


@dataclass
class Case:
    """A cell's description and its extracted netlist. By default the latch_node pair DIP/DIN matches exactly."""

    name: str = "pair_test"
    ports: list = field(default_factory=lambda: ["DIP", "DIN", "CK", "VDD", "VSS"])
    pairs: list = field(default_factory=lambda: [("DIP", "DIN", "latch_node")])
    images: dict = field(default_factory=lambda: {"DIP": "DIN", "DIN": "DIP"})
    supplies: list = field(default_factory=lambda: ["VDD", "VSS"])
    capacitors: list = field(default_factory=default_capacitors)  # (first net, second net, value as printed)
    devices: list = field(default_factory=default_devices)  # "D G S B model parameters"
    lines: list = field(default_factory=list)  # raw lines placed after the capacitors
    netlist_ports: list = None

    def capacitor(self, first, second, value):
        """Set the capacitor between first and second to value, adding it where there is none."""
        for index, (one, other, _) in enumerate(self.capacitors):
            if {one, other} == {first, second}:
                self.capacitors[index] = (one, other, value)
                return self
        self.capacitors.append((first, second, value))
        return self

    def description(self):
        return {"top": self.name, "ports": self.ports, "rings": [], "matched": [],
                "pairs": [{"first": first, "second": second, "kind": kind} for first, second, kind in self.pairs],
                "map": self.images, "supplies": self.supplies}

    def deck(self):
        ports = self.ports if self.netlist_ports is None else self.netlist_ports
        lines = [f"* {self.name}, extracted by Magic", f".subckt {self.name} {' '.join(ports)}"]
        lines += [f"X{index} {device}" for index, device in enumerate(self.devices)]
        lines += [f"Cw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(self.capacitors)]
        lines += self.lines
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        """Write the description beside an empty GDS in folder/gds, and the netlist into folder/netlists."""
        gds, netlists = Path(folder) / "gds", Path(folder) / "netlists"
        gds.mkdir(parents=True, exist_ok=True)
        netlists.mkdir(parents=True, exist_ok=True)
        (gds / f"{self.name}.gds").write_bytes(b"")
        (gds / f"{self.name}.json").write_text(json.dumps(self.description(), indent=1) + "\n")
        (netlists / f"{self.name}.spice").write_text(self.deck())
        return gds, netlists


def write_pending(folder, *rows):
    path = Path(folder) / "pending"
    lines = ["# Rows that fail now", "pawtile:sar-dnl                 the behavioural SAR loop is not written yet", ""]
    path.write_text("\n".join(lines + list(rows)) + "\n")
    return path


def write_all(folder, *cases, rows=()):
    """Write every case into folder and a pending list with rows; return the three arguments of the check."""
    for case in cases:
        gds, netlists = case.write(folder)
    return gds, netlists, write_pending(folder, *rows)


# Hand-summed netlist in the form that signoff's extraction writes
HAND_NAME = "hand_test"
HAND_DECK = """\
* hand_test, extracted by Magic
.subckt hand_test INP INN DP DN CK VDD VSS
X0 DP INP x1_tail VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 DN INN x1_tail VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X2 x1_tail INN DN VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 x1_tail CK VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X4 VDD CK DP VDD sg13_hv_pmos ad=0.19p pd=1.38u as=0.195p ps=1.385u w=1u l=0.4u pre_layout=0
Cw0 CK DN 2.1e-17
Cw1 CK DP 3.4e-17
Cw2 CK INN 1.2e-17
Cw3 CK INP 4.5e-17
Cw4 DN DP 8.2e-16
Cw5 DN INN 4.1e-16
Cw6 DN VSS 1.234e-15
Cw7 DN x1_tail 6e-16
Cw8 DP INP 4.05e-16
Cw9 DP VSS 1.19e-15
Cw10 DP x1_tail 6.2e-16
Cw11 INN INP 9.1e-16
Cw12 INN VDD 2.3e-15
Cw13 INP VDD 2.25e-15
Cw14 INP untied_substrate 4.9e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends hand_test
"""
HAND_DESCRIPTION = {
    "top": HAND_NAME, "ports": ["INP", "INN", "DP", "DN", "CK", "VDD", "VSS"], "rings": [], "matched": [],
    "pairs": [{"first": "DP", "second": "DN", "kind": "latch_input"}, {"first": "INP", "second": "INN", "kind": "gate"}],
    "map": {"DP": "DN", "DN": "DP", "INP": "INN", "INN": "INP"}, "supplies": ["VDD", "VSS"],
}
