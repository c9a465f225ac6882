# xschem schematics and symbols written from Python, and netlisted in batch

import ast
import math
import operator
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
GRID = 300

# What xschem says of a symbol, a schematic or a record it could not use. Most of these leave
# the exit code at 0, and a missing symbol also leaves an "IS MISSING" comment in the netlist.
COMPLAINTS = re.compile(r"^.*(Symbol not found|unable to open|Can not open|SKIP RECORD|malformed|Error).*$", re.M)
MISSING = re.compile(r"^\*.*IS MISSING.*$", re.M)


class XschemError(RuntimeError):
    pass


# Kit

def kit() -> Path:
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/xschem"


def xschemrc() -> Path:
    rc = kit() / "xschemrc"
    if not rc.is_file():
        raise XschemError(f"the kit's xschemrc is missing: {rc}")
    return rc


# Reading xschem files

def records(text: str) -> list[tuple[str, list[str]]]:
    # brace groups come back unescaped
    found = []
    position, length = 0, len(text)
    while position < length:
        while position < length and text[position].isspace():
            position += 1
        if position >= length:
            break
        tag = text[position]
        position += 1
        groups_left = 2 if tag in "TC" else 1
        fields = []
        while groups_left and position < length:
            character = text[position]
            if character.isspace():
                position += 1
            elif character == "{":
                group, position = brace_group(text, position)
                fields.append(group)
                groups_left -= 1
            else:
                end = position
                while end < length and not text[end].isspace() and text[end] != "{":
                    end += 1
                fields.append(text[position:end])
                position = end
        if groups_left:
            raise XschemError(f"unterminated '{tag}' record")
        found.append((tag, fields))
    return found


def brace_group(text: str, start: int) -> tuple[str, int]:
    out = []
    position = start + 1
    while position < len(text):
        character = text[position]
        if character == "\\" and position + 1 < len(text) and text[position + 1] in "\\{}":
            out.append(text[position + 1])
            position += 2
            continue
        if character == "}":
            return "".join(out), position + 1
        out.append(character)
        position += 1
    raise XschemError("missing close brace")


def attributes(text: str) -> dict[str, str]:
    found = {}
    for match in re.finditer(r'([^\s=]+)=("(?:\\.|[^"\\])*"|\S*)', text):
        value = match.group(2)
        if value.startswith('"'):
            value = re.sub(r"\\(.)", r"\1", value[1:-1], flags=re.S)
        found[match.group(1)] = value
    return found


@dataclass
class SymbolView:
    path: Path
    pins: list[tuple[str, float, float]]
    template: dict[str, str]


@lru_cache(maxsize=None)
def read_symbol(path: Path) -> SymbolView:
    pins, template = [], {}
    for tag, fields in records(path.read_text()):
        if tag == "K":
            template = attributes(attributes(fields[-1]).get("template", ""))
        elif tag == "B" and fields[0] == "5":
            x1, y1, x2, y2 = map(float, fields[1:5])
            pins.append((attributes(fields[5])["name"], (x1 + x2) / 2, (y1 + y2) / 2))
    return SymbolView(path, pins, template)


def find_symbol(symbol: str, root: Path) -> Path:
    for folder in (kit(), root):
        if (folder / symbol).is_file():
            return folder / symbol
    raise XschemError(f"symbol not found: {symbol} (looked in {kit()} and {root})")


# Writing xschem files

def escape(text: str) -> str:
    return re.sub(r"([\\{}])", r"\\\1", text)


def number(value) -> str:
    if isinstance(value, bool):
        raise ValueError(f"not a number: {value}")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.12g}"
    return str(value)


def attribute_string(values: dict[str, str]) -> str:
    words = []
    for key, value in values.items():
        if not value or re.search(r'[\s"\\{}]', value):
            value = '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
        words.append(f"{key}={value}")
    return "{" + escape(" ".join(words)) + "}"


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression: str, names: dict[str, float]) -> float:
    def walk(node):
        match node:
            case ast.Expression(body=body):
                return walk(body)
            case ast.Constant(value=int() | float() as value):
                return value
            case ast.Name(id=name) if name in names:
                return names[name]
            case ast.BinOp(left=left, op=op, right=right) if type(op) in OPERATORS:
                return OPERATORS[type(op)](walk(left), walk(right))
            case ast.UnaryOp(op=ast.USub(), operand=operand):
                return -walk(operand)
            case ast.Call(func=ast.Name(id="int"), args=[argument], keywords=[]):
                return int(walk(argument))
        raise ValueError(ast.dump(node))
    return walk(ast.parse(expression, mode="eval"))


def as_float(value: str) -> float | None:
    try:
        result = float(value)
    except ValueError:
        return None
    return result if math.isfinite(result) else None


def instance_attributes(instance: "Instance", view: SymbolView) -> dict[str, str]:
    unknown = sorted(set(instance.params) - set(view.template) - {"name"})
    if unknown:
        raise ValueError(f"{instance.name}: {view.path.name} takes no {', '.join(unknown)}")
    values = {key: value for key, value in view.template.items() if key != "name"}
    values.update({key: number(value) for key, value in instance.params.items()})

    # Template expressions such as ad='int((nf+1)/2) * W/nf * 0.29' are worked out here, so the
    # netlist carries plain numbers and does not lean on the simulator's parameter evaluation.
    names = {key: as_float(value) for key, value in values.items() if as_float(value) is not None}
    for key, value in values.items():
        if value.startswith("'") and value.endswith("'") and len(value) > 1:
            try:
                values[key] = number(float(evaluate(value[1:-1], names)))
            except (ValueError, SyntaxError, ZeroDivisionError):
                raise XschemError(f"{instance.name}: can't evaluate {key}={value} from the given values") from None
    return {"name": instance.name, **values}


@dataclass
class Instance:
    name: str
    symbol: str
    pins: dict[str, str]
    params: dict[str, str | float | int] = field(default_factory=dict)


@dataclass
class Schematic:
    cell: str
    ports: list[tuple[str, str]]
    instances: list[Instance]
    root: Path | None = None
    note: str = "written by wicpa, do not edit"

    def text(self) -> str:
        root = Path(self.root) if self.root is not None else Path.cwd()
        names = [instance.name for instance in self.instances]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"{self.cell}: instance names used twice: {', '.join(repeated)}")

        lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
        if self.note:
            lines.append(f"T {{{escape(self.note)}}} {-GRID - 100} -160 0 0 0.4 0.4 {{}}")

        # ports
        for index, (name, direction) in enumerate(self.ports):
            if direction not in PIN_SYMBOLS:
                raise ValueError(f"{self.cell}: port {name} has direction '{direction}', not in/out/inout")
            lines.append(f"C {{{PIN_SYMBOLS[direction]}}} {-GRID - 100} {40 * index} 0 0 "
                         f"{attribute_string({'name': f'p{index + 1}', 'lab': name})}")

        # instances on a grid, a label on every pin
        columns = max(1, math.ceil(math.sqrt(len(self.instances))))
        label = 0
        for index, instance in enumerate(self.instances):
            view = read_symbol(find_symbol(instance.symbol, root))
            pin_names = [pin[0] for pin in view.pins]
            missing = [pin for pin in pin_names if pin not in instance.pins]
            extra = [pin for pin in instance.pins if pin not in pin_names]
            if missing or extra:
                raise ValueError(f"{instance.name}: pins of {instance.symbol} are {' '.join(pin_names)}, "
                                 f"missing {missing}, unknown {extra}")
            x, y = GRID * (index % columns), GRID * (index // columns)
            lines.append(f"C {{{instance.symbol}}} {x} {y} 0 0 "
                         f"{attribute_string(instance_attributes(instance, view))}")
            for pin, pin_x, pin_y in view.pins:
                label += 1
                lines.append(f"C {{devices/lab_pin.sym}} {number(x + pin_x)} {number(y + pin_y)} 0 0 "
                             f"{attribute_string({'name': f'l{label}', 'lab': instance.pins[pin]})}")
        return "\n".join(lines) + "\n"


@dataclass
class Symbol:
    cell: str
    ports: list[tuple[str, str]]

    def text(self) -> str:
        for name, direction in self.ports:
            if direction not in PIN_SYMBOLS:
                raise ValueError(f"{self.cell}: port {name} has direction '{direction}', not in/out/inout")
        left = [port for port in self.ports if port[1] == "in"]
        right = [port for port in self.ports if port[1] != "in"]
        rows = max(len(left), len(right), 1)
        top, bottom = -10 * rows - 10, 10 * rows + 10

        lines = [VERSION, "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 f"P 4 5 -60 {top} 60 {top} 60 {bottom} -60 {bottom} -60 {top} {{}}",
                 f"T {{@symname}} -60 {top - 30} 0 0 0.3 0.3 {{}}",
                 f"T {{@name}} -60 {bottom + 5} 0 0 0.2 0.2 {{}}"]

        # pins in port order, so @pinlist follows it
        place = {}
        for side, ports in ((-1, left), (1, right)):
            for index, (name, _) in enumerate(ports):
                place[name] = (side, -10 * (len(ports) - 1) + 20 * index)
        for order, (name, direction) in enumerate(self.ports, start=1):
            side, y = place[name]
            lines += [f"L 4 {60 * side} {y} {80 * side} {y} {{}}",
                      f"B 5 {80 * side - 2.5} {y - 2.5} {80 * side + 2.5} {y + 2.5} "
                      f"{attribute_string({'name': name, 'dir': direction, 'pinnumber': str(order)})}",
                      f"T {{{escape(name)}}} {55 * side} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}"]
        return "\n".join(lines) + "\n"


# Netlisting

def netlist(sch_path: Path, out_path: Path, run_folder: Path, root: Path | None = None) -> Path:
    # project symbols (xschem/NAME.sym) resolve against root, by default the folder above the schematic
    exe = shutil.which("xschem")
    if exe is None:
        raise XschemError("xschem is not on PATH")
    sch_path = Path(sch_path).resolve()
    if not sch_path.is_file():
        raise XschemError(f"no schematic {sch_path}")
    cell = sch_path.stem
    root = Path(root).resolve() if root is not None else sch_path.parent.parent
    run_folder = Path(run_folder).resolve()
    out_path = Path(out_path).resolve()

    # Some runs exit 1 without a netlist when HOME has no .xschem, so each run gets a HOME of its own
    home = run_folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.unlink(missing_ok=True)
    log = run_folder / f"{cell}.log"
    log.unlink(missing_ok=True)

    # Runs started in the same second can collide unless undo is kept in memory. They also race for
    # one /tmp/xschem_web_* folder and print "failed to create", which is harmless to the netlist.
    tcl = f"set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; append XSCHEM_LIBRARY_PATH {{:{root}}}"
    command = [exe, "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(xschemrc()), "--tcl", tcl,
               "-o", str(out_path.parent), "-N", out_path.name, str(sch_path)]
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit().parents[2]))
    proc = subprocess.run(command, cwd=run_folder, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)

    said = (log.read_text() if log.is_file() else "") + proc.stdout + proc.stderr
    log.write_text(said)
    text = out_path.read_text() if out_path.is_file() else ""
    complaints = [match.group(0).strip() for match in [*COMPLAINTS.finditer(said), *MISSING.finditer(text)]]
    if proc.returncode != 0 or complaints:
        detail = "\n".join(complaints[:10]) or "\n".join(said.splitlines()[-20:])
        raise XschemError(f"xschem failed on {sch_path} (exit {proc.returncode}, log {log}):\n{detail}")
    if not text:
        raise XschemError(f"xschem wrote no netlist {out_path} (log {log})")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", text, re.M | re.I):
        raise XschemError(f"{out_path} has no '.subckt {cell}' line")
    included = re.search(r"^\s*\.(include|lib)\b.*$", text, re.M | re.I)
    if included:
        raise XschemError(f"{out_path} carries '{included.group(0).strip()}', models come from signoff")
    return out_path


def netlist_devices(netlist_text: str, cell: str | None = None) -> dict[str, dict[str, str]]:
    # With a cell, only the devices inside its .subckt are read. Without one, a name used in two
    # subcircuits is refused rather than overwritten.
    lines = []
    for line in netlist_text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    devices, owner = {}, {}
    inside = None
    for line in lines:
        words = re.findall(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""", line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1]
            continue
        if keyword == ".ends":
            inside = None
            continue
        if keyword.startswith(".") or (cell is not None and inside != cell):
            continue
        name = words[0]
        if name in devices:
            raise ValueError(f"device {name} appears in both {owner[name]} and {inside}")
        bare = [word for word in words[1:] if "=" not in word]
        params = dict(re.split(r"\s*=\s*", word, maxsplit=1) for word in words[1:] if "=" in word)
        devices[name] = {"nodes": " ".join(bare[:-1]), "model": bare[-1] if bare else "", **params}
        owner[name] = inside or "the top level"
    return devices
