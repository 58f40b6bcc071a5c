"""Code pins of one receive path, in rx_path's port order."""

from dataclasses import dataclass

from sevrx.sim.constants import LEVEL_BITS, LEVEL_TOP, TAP_BITS, TAP_TOP, TRIM_BITS, TRIM_CENTRE, TRIM_TOP

CODE_FIELDS = {
    "h1": [f"h1c{bit}" for bit in range(TAP_BITS)] + ["h1s"],
    "h2": [f"h2c{bit}" for bit in range(TAP_BITS)] + ["h2s"],
    "offset": [f"oc{bit}" for bit in range(TAP_BITS)] + ["os"],
    "level": [f"lc{bit}" for bit in range(LEVEL_BITS)] + ["pol"],
    "trim_data": [f"td{bit}" for bit in range(TRIM_BITS)],
    "trim_error": [f"te{bit}" for bit in range(TRIM_BITS)],
}
CODE_PINS = [pin for pins in CODE_FIELDS.values() for pin in pins]


class CodeError(ValueError):
    pass


def _binary(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pin_levels(field, code, polarity=0):
    """Logic levels of one field's pins; taps are magnitude and sign, the level carries pol."""
    if field in ("h1", "h2", "offset"):
        if abs(code) > TAP_TOP:
            raise CodeError(f"{field} code {code} is out of range")
        return _binary(abs(code), TAP_BITS) + [int(code < 0)]
    if field == "level":
        if not 0 <= code <= LEVEL_TOP or polarity not in (0, 1):
            raise CodeError(f"level {code} or polarity {polarity} is out of range")
        return _binary(code, LEVEL_BITS) + [polarity]
    if field in ("trim_data", "trim_error"):
        if not 0 <= code <= TRIM_TOP:
            raise CodeError(f"{field} code {code} is out of range")
        return _binary(code, TRIM_BITS)
    raise CodeError(f"no code field {field}")


@dataclass
class PathCodes:
    h1: int = 0
    h2: int = 0
    offset: int = 0
    level: int = 0
    polarity: int = 0
    trim_data: int = TRIM_CENTRE
    trim_error: int = TRIM_CENTRE

    def levels(self):
        """Logic level of every code pin, keyed by pin."""
        levels = {}
        for field, pins in CODE_FIELDS.items():
            found = pin_levels(field, getattr(self, field), self.polarity)
            levels.update(zip(pins, found))
        return levels

    def static_lines(self, path, vdd):
        """One DC source a pin, named after the pin and the path."""
        return [f"V{pin}_{path} {pin}_{path} 0 {vdd * level:.4f}" for pin, level in self.levels().items()]
