# Delay bench netlists and ngspice runs

import re
import shutil
import subprocess
from pathlib import Path

# Take the kit set-up from kit_spice, and hand it on to delay_bench and the tests
from kit_spice import ERROR_LINE, BenchError, kit_environment  # noqa: F401

BENCHES = Path(__file__).resolve().parent
STAGE = BENCHES / "starved_stage.spice"
PORTS = ("IN", "OUT", "IBIAS", "VDD", "VSS")
VDD = 3.3
CORNERS = {"tt": ("mos_tt", 27), "ss_hot": ("mos_ss", 125), "ff_cold": ("mos_ff", -40)}
FAILED_LINE = re.compile(r"^(delay|estimate) failed: .*$", re.MULTILINE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+delay_test\s+(.*)$", re.IGNORECASE)


def logical_lines(text):
    """The lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Netlist:
    """A readable netlist that defines delay_test with exactly the ports the testbench wires."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"cannot read netlist {self.path}: {error}") from error
        self.path = self.path.resolve()

        # Read the ports of delay_test
        headers = [SUBCKT_LINE.match(line) for line in logical_lines(self.text)]
        headers = [match for match in headers if match]
        if not headers:
            raise BenchError(f"netlist {self.path} defines no delay_test subcircuit")
        if len(headers) > 1:
            raise BenchError(f"netlist {self.path} defines delay_test {len(headers)} times")
        self.ports = [word.upper() for word in headers[0].group(1).split() if "=" not in word and word.lower() != "params:"]
        for port in PORTS:
            if port not in self.ports:
                raise BenchError(f"delay_test in {self.path} has no port {port}")
        for port in self.ports:
            if port not in PORTS:
                raise BenchError(f"delay_test in {self.path} has a port {port}, which the testbench does not drive")
        if len(set(self.ports)) != len(self.ports):
            raise BenchError(f"delay_test in {self.path} lists a port twice: {' '.join(self.ports)}")

    def instance(self):
        """The testbench's instance line, with each port on the testbench node of its own name."""
        return f"XDUT {' '.join(self.ports)} delay_test"


def write_run(folder, deck, corner, parameters, dut=None):
    """Fill the run folder: the deck, the stage library, setup.spice for the corner and, where given, dut.spice."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    section, temperature = CORNERS[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    shutil.copy(STAGE, folder / STAGE.name)
    setup = [f"* {corner}, written by the delay bench", f".lib cornerMOShv.lib {section}", f".temp {temperature}"]
    setup += [f".param {name}={value}" for name, value in parameters.items()]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    if dut is not None:
        (folder / "dut.spice").write_text("\n".join(dut) + "\n")


def run_deck(folder, deck, environment, progress=None):
    """Run deck in folder and return its log, or raise BenchError when ngspice fails or reports an error."""
    folder = Path(folder)
    log = []
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log.append(line)
            if progress and line.startswith(("delay", "estimate")):
                progress(line.rstrip())
    where = folder / "ngspice.log"
    where.write_text("".join(log))
    log = "".join(log)

    # Collect the deck's own failures and ngspice's errors
    errors = [match.group(0).strip() for match in FAILED_LINE.finditer(log)]
    errors += [match.group(0).strip() for match in ERROR_LINE.finditer(log)]
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} ({'; '.join(errors) or 'no reason given'}), see {where}")
    if errors:
        raise BenchError(f"ngspice reported {'; '.join(errors)}, see {where}")
    return log


def printed(log, names, where):
    """The values that ngspice printed as `name = value`, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {len(found)} {name} lines instead of one, see {where}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {found[0]}, which is not a number, see {where}") from None
    return values
