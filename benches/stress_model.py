# Short-term Vth-shift model

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

BTI = Path(__file__).resolve().parent / "bti.toml"
KEYS = ("gain_mv_per_v", "tau_us", "step_us")


class ModelError(Exception):
    """The model file is missing, garbled or out of range."""


@dataclass(frozen=True)
class StressModel:
    gain: float  # volts of shift per volt of stress
    tau: float  # seconds
    step: float  # seconds

    def stress(self, source, gate):
        """Source-to-gate voltage of a PMOS, clamped at zero, for numbers or arrays."""
        # Import numpy here, so that the stress bench runs on a Python without it
        import numpy

        return numpy.maximum(numpy.asarray(source, dtype=float) - numpy.asarray(gate, dtype=float), 0.0)

    def settle(self, shift, stress, seconds):
        """The shift after holding a constant stress for some seconds, from the shift given (numbers or arrays)."""
        target = self.gain * stress
        return target + (shift - target) * math.exp(-seconds / self.tau)

    def pulse(self, stress, seconds):
        """The shift after one stress pulse from no shift."""
        return self.settle(0.0, stress, seconds)

    def spice_lines(self, tag, source, gate, terminal):
        """A behavioural source that lifts terminal above gate by the shift, and the filter node that drives it.

        The filter is a current of gain times the clamped stress into 1 ohm parallel with tau farads, so its
        node voltage is the shift in volts.
        """
        node = f"pawtile_shift_{tag}"
        return [f"Bshift_{tag} {terminal} {gate} V = v({node})",
                f"Bstress_{tag} 0 {node} I = {self.gain:.6g} * max(v({source}) - v({gate}), 0)",
                f"Rstress_{tag} {node} 0 1",
                f"Cstress_{tag} {node} 0 {self.tau:.6g}"]


def load(path=BTI):
    """The model in the locked file, with its units turned into volts and seconds."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the stress model {path}: {error}") from error

    # Check every key before use
    values = {}
    for key in KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{path}: {key} must be a number, not {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{path}: {key} must be finite and above zero, not {value}")
        values[key] = float(value)
    return StressModel(values["gain_mv_per_v"] / 1000, values["tau_us"] * 1e-6, values["step_us"] * 1e-6)
