"""Register table of the logic and the four files generated from it."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sevrx.sim.constants import ROOT

TABLE = ROOT / "rtl/registers.txt"
COMMAND = "python3 -m sevrx.regtable"
OUTPUTS = {
    "package": ROOT / "rtl/sevrx_regs_pkg.sv",
    "python": ROOT / "sevrx/regmap.py",
    "header": ROOT / "c/sevrx_regs.h",
    "document": ROOT / "doc/registers.rst",
}
ACCESS = ("rw", "ro", "pulse")
DATA_BITS = 32


class TableError(ValueError):
    pass


@dataclass
class Field:
    name: str
    lsb: int
    width: int
    access: str
    signed: bool
    reset: int
    description: str

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.lsb

    @property
    def bits(self):
        return str(self.lsb) if self.width == 1 else f"{self.lsb + self.width - 1}:{self.lsb}"


@dataclass
class Register:
    name: str
    address: int
    fields: list = field(default_factory=list)

    @property
    def reset(self):
        return sum((item.reset & ((1 << item.width) - 1)) << item.lsb for item in self.fields)

    def mask(self, *kinds):
        return sum(item.mask for item in self.fields if item.access in kinds)

    @property
    def access(self):
        kinds = {item.access for item in self.fields}
        return "ro" if kinds == {"ro"} else "rw"


@dataclass
class Table:
    registers: dict
    values: dict


def _number(text, where):
    try:
        return int(text, 0)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None


def _bits(text, where):
    parts = text.split(":")
    if len(parts) == 1:
        low = high = _number(parts[0], where)
    elif len(parts) == 2:
        high, low = _number(parts[0], where), _number(parts[1], where)
    else:
        raise TableError(f"{where}: bad bit range {text!r}")
    if not 0 <= low <= high < DATA_BITS:
        raise TableError(f"{where}: bit range {text!r} lies outside the {DATA_BITS}-bit register")
    return low, high - low + 1


def parse(text, source="table"):
    """Read the table; any line that does not fit is an error."""
    registers = {}
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{number}"
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "value":
            if len(words) < 5:
                raise TableError(f"{where}: a value line needs a set, a name, a number and a description")
            group = values.setdefault(words[1], {})
            if words[2] in group:
                raise TableError(f"{where}: value {words[1]}.{words[2]} is given twice")
            group[words[2]] = (_number(words[3], where), " ".join(words[4:]))
            continue
        if len(words) < 8:
            raise TableError(f"{where}: a field line needs register, address, field, bits, access, type, "
                             f"reset and a description")
        name, address, field_name, bits, access, kind, reset = words[:7]
        if not name.isidentifier() or not field_name.isidentifier():
            raise TableError(f"{where}: names must be identifiers")
        address = _number(address, where)
        if not 0 <= address < 256:
            raise TableError(f"{where}: address {address} lies outside 0..255")
        if access not in ACCESS:
            raise TableError(f"{where}: access {access!r} is none of {', '.join(ACCESS)}")
        if kind not in ("u", "s"):
            raise TableError(f"{where}: type {kind!r} is neither u nor s")
        lsb, width = _bits(bits, where)
        reset = _number(reset, where)
        signed = kind == "s"
        low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
        if not low <= reset <= high:
            raise TableError(f"{where}: reset {reset} does not fit {width} bits")
        register = registers.setdefault(name, Register(name, address))
        if register.address != address:
            raise TableError(f"{where}: register {name} is given two addresses")
        for other in register.fields:
            if other.name == field_name:
                raise TableError(f"{where}: field {name}.{field_name} is given twice")
            if other.mask & (((1 << width) - 1) << lsb):
                raise TableError(f"{where}: field {field_name} overlaps {name}.{other.name}")
        register.fields.append(Field(field_name, lsb, width, access, signed, reset, " ".join(words[7:])))
    if not registers:
        raise TableError(f"{source}: no registers")
    seen = {}
    for register in registers.values():
        if register.address in seen:
            raise TableError(f"{source}: {register.name} and {seen[register.address]} share an address")
        seen[register.address] = register.name
    return Table(registers, values)


def value_width(group):
    return max(1, max(number for number, _ in group.values()).bit_length())


def package(table):
    lines = [f"// Generated by {COMMAND} from rtl/registers.txt. Do not edit.", "",
             "package sevrx_regs_pkg;", ""]
    for register in table.registers.values():
        lines.append(f"  // {register.name}")
        lines.append(f"  localparam logic [7:0] ADDR_{register.name} = 8'h{register.address:02x};")
        lines.append(f"  localparam logic [31:0] RESET_{register.name} = 32'h{register.reset:08x};")
        lines.append(f"  localparam logic [31:0] WRITABLE_{register.name} = 32'h{register.mask('rw', 'pulse'):08x};")
        lines.append(f"  localparam logic [31:0] PULSE_{register.name} = 32'h{register.mask('pulse'):08x};")
        for item in register.fields:
            stem = f"{register.name}_{item.name.upper()}"
            lines.append(f"  localparam int {stem}_LSB = {item.lsb};")
            lines.append(f"  localparam int {stem}_WIDTH = {item.width};")
        lines.append("")
    for group, names in table.values.items():
        width = value_width(names)
        lines.append(f"  typedef enum logic [{width - 1}:0] {{")
        items = [f"    {group.upper()}_{name.upper()} = {width}'d{number}" for name, (number, _) in names.items()]
        lines.append(",\n".join(items))
        lines.append(f"  }} {group}_e;")
        lines.append("")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def python_map(table):
    lines = [f'"""Generated by {COMMAND} from rtl/registers.txt. Do not edit."""', "",
             "# name: (address, {field: (lsb, width, access, signed, reset)})", "REGISTERS = {"]
    for register in table.registers.values():
        lines.append(f"    {register.name!r}: (0x{register.address:02x}, {{")
        for item in register.fields:
            lines.append(f"        {item.name!r}: ({item.lsb}, {item.width}, {item.access!r}, {item.signed}, "
                         f"{item.reset}),")
        lines.append("    }),")
    lines.append("}")
    lines.append("")
    lines.append("VALUES = {")
    for group, names in table.values.items():
        entries = ", ".join(f"{name!r}: {number}" for name, (number, _) in names.items())
        lines.append(f"    {group!r}: {{{entries}}},")
    lines.append("}")
    return "\n".join(lines) + "\n"


def header(table):
    lines = [f"/* Generated by {COMMAND} from rtl/registers.txt. Do not edit. */", "",
             "#ifndef SEVRX_REGS_H", "#define SEVRX_REGS_H", ""]
    for register in table.registers.values():
        lines.append(f"#define SEVRX_{register.name}_ADDR 0x{register.address:02x}u")
        lines.append(f"#define SEVRX_{register.name}_RESET 0x{register.reset:08x}u")
        for item in register.fields:
            stem = f"SEVRX_{register.name}_{item.name.upper()}"
            lines.append(f"#define {stem}_SHIFT {item.lsb}u")
            lines.append(f"#define {stem}_MASK 0x{item.mask:08x}u")
        lines.append("")
    for group, names in table.values.items():
        for name, (number, _) in names.items():
            lines.append(f"#define SEVRX_{group.upper()}_{name.upper()} {number}u")
        lines.append("")
    lines.append("#endif")
    return "\n".join(lines) + "\n"


def _rst_table(header_row, rows):
    widths = [max(len(str(row[index])) for row in [header_row] + rows) for index in range(len(header_row))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    for row in rows:
        out.append(" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return out


def document(table):
    lines = [f".. Generated by {COMMAND} from rtl/registers.txt. Do not edit.", "",
             "Registers", "=========", "",
             "The logic has one bank of 32-bit registers on a synchronous bus in the core clock domain",
             "(``addr``, ``wdata``, ``we``, ``re`` and ``rdata``). A write takes effect on the core clock edge",
             "that samples ``we``, and ``rdata`` holds the addressed register from the edge after ``re``.",
             "Signed codes read as two's complement. A pulse field reads 0 and acts once for each write of 1.",
             "Bits not listed read 0.", ""]
    rows = []
    for register in table.registers.values():
        for item in register.fields:
            reset = str(item.reset) if item.reset < 65536 else f"0x{item.reset:08x}"
            rows.append((f"0x{register.address:02x}", register.name, item.name, item.bits,
                         item.access + (", signed" if item.signed else ""), reset, item.description))
    lines += _rst_table(("Address", "Register", "Field", "Bits", "Access", "Reset", "Description"), rows)
    lines += ["", "Field values", "------------", ""]
    rows = [(group, name, number, text) for group, names in table.values.items()
            for name, (number, text) in names.items()]
    lines += _rst_table(("Set", "Name", "Value", "Meaning"), rows)
    return "\n".join(lines) + "\n"


GENERATORS = {"package": package, "python": python_map, "header": header, "document": document}


def generate(table_path=TABLE):
    table = parse(Path(table_path).read_text(), str(table_path))
    return {name: GENERATORS[name](table) for name in OUTPUTS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the files generated from the register table")
    parser.add_argument("--check", action="store_true", help="compare the committed files, write nothing")
    args = parser.parse_args(argv)
    texts = generate()
    stale = []
    for name, path in OUTPUTS.items():
        if args.check:
            if not path.is_file() or path.read_text() != texts[name]:
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(texts[name])
    if stale:
        print("stale generated files: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
