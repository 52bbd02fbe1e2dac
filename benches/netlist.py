"""Decks for the command benches, built from a plain deck and the sign-off netlist of the corner."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP = ROOT / "spice/lna.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DEVICE_CURRENT = re.compile(r"@m\.xlna\.(\w+)\.(\w+)\.m(\w+)\[id\]", re.IGNORECASE)


class NetlistError(Exception):
    pass


def joined_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def width_of(words):
    """Drawn width in um of a kit transistor line (w times the multiplier), or None."""
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        width = float(values["w"].rstrip("u")) * (1e-6 if values["w"].endswith("u") else 1)
        return width * float(values.get("m", values.get("mult", "1")))
    except (KeyError, ValueError):
        return None


def subcircuits(text):
    """Instance lines of each subcircuit, as word lists, by lower-case cell name. The entry under the
    empty name holds the width of each instance, by (cell, instance)."""
    cells, cell = {}, None
    widths = cells.setdefault("", {})
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
            cells[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and words[0][0].lower() == "x":
            cells[cell].append([word.lower() for word in words if "=" not in word])
            widths[(cell, words[0].lower())] = width_of(words)
    return cells


def top_instances():
    """Cell of each block instance of the top level."""
    top = subcircuits(TOP.read_text()).get("lna")
    if top is None:
        raise NetlistError(f"{TOP}: no subcircuit lna")
    return {words[0]: words[-1] for words in top}


def mos_terminals(cells, cell, device):
    for words in cells.get(cell, []):
        if words[0] == device:
            if len(words) < 6:
                raise NetlistError(f"{device} in {cell} is not a transistor")
            return words[1], words[2], words[3], words[5]
    return None


def drain_current(netlist_cells, schematic_cells, instance, device, model):
    """Expression of the drain current of one schematic transistor of a block instance of the top level,
    summed over the devices that the netlist holds in its place (the fingers of an extracted layout).
    The kit's transistors report the channel current from the drain side of their operating mode, so a
    finger drawn with drain and source exchanged adds with the same sign."""
    cell = top_instances().get(instance.lower())
    if cell is None:
        raise NetlistError(f"no block instance {instance} at the top level")
    vector = f"@m.xlna.{instance}.{{}}.m{model}[id]"
    if mos_terminals(netlist_cells, cell, device.lower()) is not None:
        return [vector.format(device)], vector.format(device)
    terminals = mos_terminals(schematic_cells, cell, device.lower())
    if terminals is None:
        raise NetlistError(f"{device} is neither in the netlist nor in the schematic of {cell}")
    drain, gate, source, kit_model = terminals
    if kit_model != model.lower():
        raise NetlistError(f"{device} in {cell} is a {kit_model}, not a {model}")
    terms, names = [], []
    for words in netlist_cells.get(cell, []):
        if len(words) < 6 or words[-1] != kit_model or words[2] != gate:
            continue
        if (words[1], words[3]) not in ((drain, source), (source, drain)):
            continue
        names.append(vector.format(words[0]))
        terms.append(f"+ {names[-1]}")
    if not names:
        raise NetlistError(f"no device of {cell} stands in the place of {device}")
    expected = schematic_cells[""].get((cell, device.lower()))
    found = sum(netlist_cells[""].get((cell, name.split(".")[3])) or 0 for name in names)
    if expected is None or abs(found / expected - 1) > 0.01:
        raise NetlistError(f"the devices in the place of {device} in {cell} add up to {found:.3f} um, not {expected} um")
    return names, "0 " + " ".join(terms)


def with_device_currents(deck, netlist_text):
    """The deck with every schematic drain current that the netlist lacks replaced by the sum over its
    devices: saved one by one, and combined in a vector before the control lines use it. The vector is
    made again after every run and every operating point, since each makes a plot of its own. A block that the netlist does not hold is simulated from its schematic, by name."""
    netlist_cells = subcircuits(netlist_text)
    schematic_cells = {"": {}}
    for path in sorted((ROOT / "spice").glob("lna_*.spice")):
        cells = subcircuits(path.read_text())
        schematic_cells[""].update(cells.pop(""))
        schematic_cells.update(cells)
    for cell, words in schematic_cells.items():
        if cell:
            netlist_cells.setdefault(cell, words)
    replaced = {}
    for match in sorted(set(DEVICE_CURRENT.findall(deck))):
        instance, device, model = match
        token = f"@m.xlna.{instance}.{device}.m{model}[id]"
        names, expression = drain_current(netlist_cells, schematic_cells, instance, device, model)
        if names != [token]:
            replaced[token] = (names, expression, f"id_{instance}_{device}")
    lines, defined = [], False
    for line in deck.splitlines():
        lower = line.lower()
        if lower.startswith(".save"):
            for token, (names, _, _) in replaced.items():
                line = line.replace(token, " ".join(names))
        elif replaced and lower.strip() in ("op", "run"):
            lines.append(line)
            lines.extend(f"let {name} = {expression}" for _, expression, name in replaced.values())
            defined = True
            continue
        elif not lower.startswith("*"):
            for token, (_, _, name) in replaced.items():
                line = line.replace(token, name)
        lines.append(line)
    if replaced and not defined:
        raise NetlistError("the deck has no run or op line to define the summed currents after")
    return "\n".join(lines) + "\n"


def compose(template, header, netlist, folder):
    """A deck from a plain bench deck: the kit's standard cells, the sign-off netlist of the blocks and the
    top level in place of its include, other includes made absolute and $ROOT set. The corner header and
    the parameters that sign-off sets come last, so they override the deck's defaults."""
    folder = Path(folder)
    top = folder / "top.spice"
    top.write_text(top_level(Path(netlist).read_text()))
    lines = template.read_text().splitlines()
    out = [lines[0], f".include {KIT_CELLS}", f".include {netlist}"]
    names = set()
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include":
            target = (template.parent / words[1]).resolve()
            if target == TOP.resolve():
                out.append(f".include {top}")
            else:
                out.extend(with_root(included, folder) for included in target.read_text().splitlines())
            continue
        if words and words[0].lower() == ".param":
            names.update(word.split("=")[0].lower() for word in words[1:] if "=" in word)
        out.append(with_root(line, folder))
    out.append(f".include {header}")
    for key, value in sorted(os.environ.items()):
        name = key[len("SIGNOFF_"):].lower()
        if key.startswith("SIGNOFF_") and name in names and name != "vdd" and value:
            out.append(f".param {name}={value}")
    out.append(".end")
    return "\n".join(out) + "\n"


def top_level(netlist_text):
    """The top level without the includes of the blocks that the sign-off netlist holds. A configuration
    that judges one block lists that block alone, so the others keep their schematics, made absolute."""
    held = set(subcircuits(netlist_text))
    lines = []
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if Path(words[1]).stem.lower() in held:
                continue
            line = f".include {(TOP.parent / words[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_root(line, folder):
    """A line with $ROOT set. A co-simulated program is copied into the run folder and named from there,
    as sign-off does for plain decks."""
    for match in re.findall(r'"\$ROOT/([^"]+)"', line):
        source = ROOT / match
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        copy = Path(folder) / source.name
        copy.write_bytes(source.read_bytes())
        line = line.replace(f'"$ROOT/{match}"', f'"./{source.name}"')
    return line.replace("$ROOT", str(ROOT))


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", Path(deck_path).name], cwd=Path(deck_path).parent,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise NetlistError(f"ngspice stopped with status {status}; see {log_path}")
    text = Path(log_path).read_text(errors="replace")
    for marker in ("Error:", "error:", "ERROR"):
        if marker in text:
            raise NetlistError(f"ngspice reported an error; see {log_path}")
    return text


def signoff_inputs():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise NetlistError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return Path(header), Path(netlist), Path(os.environ.get("SIGNOFF_DIR", "."))


def run_with_device_currents(deck_name):
    """Runs a plain deck of benches/ on the sign-off netlist of the corner, with the drain currents of
    M3 and MB3 summed over their extracted fingers; returns the run's folder and its log."""
    header, cells, folder = signoff_inputs()
    deck = compose(BENCHES / deck_name, header, cells, folder)
    deck = with_device_currents(deck, cells.read_text())
    (folder / "run.sp").write_text(deck)
    return folder, run_ngspice(folder / "run.sp", folder / "run.log")


def print_cpu_time():
    """Prints the CPU seconds of the simulations that this bench has run, as the figure cpu_s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
