import dataclasses
import re
import subprocess
from pathlib import Path

from . import template

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GATE_SIDES = ("top", "bottom", "both", "none")

# limits of the kit's generator (mos_check in ihp-sg13g2-fet.tcl)
WMIN = 0.15
LMIN = 0.13
SIZE_MAX = 29.0

# narrow gate contacts, so source and drain wires pass beside them
POLY_COVERAGE = 20

DONE = "DEVICES WRITTEN"


class DeviceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    nf: int
    m: int
    gate: str = "top"

    @property
    def finger_width(self):
        return self.w / self.nf

    @property
    def cell(self):
        """The Magic cell of this size and style, shared by every device that has both."""
        def number(value):
            return f"{value:g}".replace(".", "p")
        return f"{self.model}_w{number(self.w)}_l{number(self.l)}_nf{self.nf}_m{self.m}_{self.gate}"


def device(entry):
    """A Device from a row (name, model, w, l, nf, m, gate), w and l in um, w over all fingers."""
    fields = [field.name for field in dataclasses.fields(Device)]
    if not isinstance(entry, (tuple, list)) or len(entry) != len(fields):
        raise DeviceError(f"device entry {entry!r} is garbled: expected ({', '.join(fields)})")
    name, model, w, l, nf, m, gate = entry
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z]\w*", name):
        raise DeviceError(f"device entry {entry!r} is garbled: the name must be a word")
    where = f"device {name}"
    if model not in MODELS:
        raise DeviceError(f"{where}: model {model!r} is not one of {', '.join(MODELS)}")
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DeviceError(f"{where}: {label} = {value!r} is not a number in um")
    for label, value in (("nf", nf), ("m", m)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DeviceError(f"{where}: {label} = {value!r} must be a positive integer")
    if gate not in GATE_SIDES:
        raise DeviceError(f"{where}: gate contact {gate!r} is not one of {', '.join(GATE_SIDES)}")
    found = Device(name, model, float(w), float(l), nf, m, gate)
    check(found)
    return found


def check(found):
    """Refuses a size that the kit's mos_check would clamp without failing."""
    where = f"device {found.name} ({found.model})"
    if found.finger_width < WMIN - 1e-9:
        raise DeviceError(f"{where}: finger width w/nf = {found.finger_width:g} um is under the kit's wmin of {WMIN:g} um")
    if found.l < LMIN - 1e-9:
        raise DeviceError(f"{where}: l = {found.l:g} um is under the kit's lmin of {LMIN:g} um")
    if found.finger_width > SIZE_MAX + 1e-9:
        raise DeviceError(f"{where}: finger width w/nf = {found.finger_width:g} um is over the generator's {SIZE_MAX:g} um")
    if found.l > SIZE_MAX + 1e-9:
        raise DeviceError(f"{where}: l = {found.l:g} um is over the generator's {SIZE_MAX:g} um")
    for label, value in (("w", found.w), ("l", found.l), ("w/nf", found.finger_width)):
        if not template.on_grid(value):
            raise DeviceError(f"{where}: {label} = {value:g} um is off the kit's {template.GRID:g} um grid")


def devices(entries):
    found = [device(entry) for entry in entries]
    names = [one.name for one in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise DeviceError(f"devices named twice: {', '.join(twice)}")
    return found


def tcl(found, folder):
    """Magic Tcl that draws each distinct device into its own cell and writes it as folder/CELL.gds."""
    lines = ["crashbackups stop", "drc off", "if {[catch {"]
    for one in {one.cell: one for one in found}.values():
        topc, botc = int(one.gate in ("top", "both")), int(one.gate in ("bottom", "both"))
        parameters = (f"w {one.finger_width:.3f} l {one.l:.3f} nf {one.nf} m {one.m} topc {topc} botc {botc} "
                      f"polycov {POLY_COVERAGE} viasrc 0 viadrn 0 viagate 0 guard 0 doports 0")
        lines += [
            f"    load {one.cell} -silent",
            "    box values 0 0 0 0",
            f"    set asked [dict merge [sg13g2::{one.model}_defaults] {{{parameters}}}]",
            f"    set checked [sg13g2::{one.model}_check $asked]",
            "    foreach key {w l nf m topc botc} {",
            "        if {[dict get $checked $key] != [dict get $asked $key]} {",
            f'            error "{one.name}: the kit\'s check changed $key from [dict get $asked $key] to [dict get $checked $key]"',
            "        }",
            "    }",
            f"    sg13g2::{one.model}_draw $checked",
            f"    gds write {{{Path(folder).resolve() / (one.cell + '.gds')}}}",
        ]
    lines += ["} problem]} {", '    puts stderr "device generation failed: $problem"', "    exit 1", "}",
              f'puts "{DONE}"', "quit -noprompt", ""]
    return "\n".join(lines)


def build(found, folder):
    """Runs Magic once for all devices of a cell. Returns {cell: GDS path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = {one.cell: folder / f"{one.cell}.gds" for one in found}
    for path in [*wanted.values(), *folder.glob("*.gds")]:
        path.unlink(missing_ok=True)
    script = folder / "devices.tcl"
    script.write_text(tcl(found, folder))
    rc = template.kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise DeviceError("magic is not on the path") from error
    log = folder / "devices.log"
    log.write_text(run.stdout + run.stderr)
    missing = [name for name, path in wanted.items() if not path.is_file() or path.stat().st_size == 0]
    if run.returncode != 0 or DONE not in run.stdout or missing:
        for path in wanted.values():
            path.unlink(missing_ok=True)
        reason = re.search(r"device generation failed: .*", run.stderr)
        raise DeviceError(f"magic failed (exit {run.returncode}"
                          + (f", no GDS for {', '.join(missing)}" if missing else "")
                          + (f", {reason[0]}" if reason else "") + f"); see {log}")
    return wanted


# schematics

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DeviceError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


@dataclasses.dataclass
class Schematic:
    name: str
    ports: list
    directions: dict
    devices: dict


def cdl_lines(path):
    """A CDL file's lines with continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"no schematic at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_interface(path, name):
    """A subcircuit's ports and PININFO directions, without reading its body, which may hold subcircuit calls."""
    ports, directions = None, {}
    for words in map(str.split, cdl_lines(path)):
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is None or not words:
            continue
        elif words[0].lower() == ".ends":
            break
        elif words[0].lower() == "*.pininfo":
            directions |= {port: direction.upper() for port, _, direction in (word.partition(":") for word in words[1:])}
    if ports is None:
        raise DeviceError(f"{path} has no subcircuit {name}")
    return ports, directions


def read_cdl(path, name):
    """The subcircuit name of a CDL file: its ports, their PININFO directions and its MOS devices in um."""
    lines = cdl_lines(path)
    inside, found = False, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, Schematic(name, [word for word in words[2:] if "=" not in word], {}, {})
        elif not inside:
            continue
        elif head == ".ends":
            break
        elif head == "*.pininfo":
            for word in words[1:]:
                port, _, direction = word.partition(":")
                found.directions[port] = direction.upper()
        elif head.startswith("*"):
            continue
        elif head.startswith("m") or head.startswith("x"):
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            if len(plain) < 6:
                raise DeviceError(f"{path}: device line {line.strip()!r} has no model")
            model = plain[5]
            try:
                nf = int(spice_number(settings.get("ng", settings.get("nf", "1"))))
                m = int(spice_number(settings.get("m", "1")))
                sizes = spice_number(settings["w"]) * 1e6, spice_number(settings["l"]) * 1e6
            except KeyError as error:
                raise DeviceError(f"{path}: device line {line.strip()!r} has no {error.args[0]}") from error
            found.devices[words[0]] = (model, round(sizes[0], 4), round(sizes[1], 4), nf, m, plain[1:5])
        else:
            raise DeviceError(f"{path}: line {line.strip()!r} is no device this flow reads")
    if not found:
        raise DeviceError(f"{path} has no subcircuit {name}")
    return found


def compare(found, schematic):
    """The differences between the drawn devices and the schematic's, as sentences."""
    drawn = {one.name: one for one in found}
    faults = []
    for name, (model, w, l, nf, m, _) in schematic.devices.items():
        one = drawn.get(name)
        if not one:
            faults.append(f"{name} is in the schematic and not drawn")
        elif (one.model, round(one.w, 4), round(one.l, 4), one.nf, one.m) != (model, w, l, nf, m):
            faults.append(f"{name} is drawn as {one.model} w={one.w:g} l={one.l:g} nf={one.nf} m={one.m}, "
                          f"and the schematic has {model} w={w:g} l={l:g} ng={nf} m={m}")
    faults += [f"{name} is drawn and not in the schematic" for name in drawn if name not in schematic.devices]
    return faults
