"""Model bench: block runs on the sign-off netlist of the corner, the behavioural model fitted to them, and the
transistors' own high-gain S21 for comparison."""

import sys

import numpy as np

import netlist
import rfmeas

sys.path.insert(0, str(netlist.ROOT / "model"))
import lna_model as model  # noqa: E402

BAND = np.linspace(2.40e9, 2.48e9, 9)
CENTRE = 2.44e9
# the port's ac 1 is its emf, so the incident wave is half of it
INCIDENT = 0.5
INJECTED = 1.0
STEPS = ("hg", "mg", "lg")

# devices swept at dc: cell, schematic device, and the sweep deck's nets for its drain, gate, source and body
DEVICES = {
    "m1": ("lna_stage1", "xm1", ("drain1", "gate1", "0", "body1")),
    "m3": ("lna_core", "xm3", ("drain3", "gate3", "0", "body3")),
}

# noise groups by instance path, where the first group that holds a device takes it. The coils and the output
# network of the top level go with the stage they load, and the board is everything outside xlna.
NOISE_GROUPS = {
    "stage1": ("xlna.xs1", "xlna.rls", "xlna.rl1"),
    "stage2": ("xlna.xcore", "xlna.rl2", "xlna.xrseries", "xlna.xrbleed"),
    "rest": ("xlna",),
}
BOARD = "board"


class BenchError(Exception):
    pass


def schematic_cells():
    cells = {"": {}}
    for path in sorted((netlist.ROOT / "spice").glob("lna_*.spice")):
        found = netlist.subcircuits(path.read_text())
        cells[""].update(found.pop(""))
        cells.update(found)
    return cells


def device_copies(netlist_text, cell, device, nets, prefix):
    """Lines of the sign-off netlist that stand for one schematic transistor (itself, or the fingers of an
    extracted layout), with their nets renamed for the sweep deck and each finger's orientation kept."""
    schematic = schematic_cells()
    terminals = netlist.mos_terminals(schematic, cell, device)
    if terminals is None:
        raise BenchError(f"{device} is not a transistor of {cell}")
    drain, gate, source, kit_model = terminals
    bulk = None
    for words in schematic[cell]:
        if words[0] == device:
            bulk = words[4]
    renamed = dict(zip((drain, gate, source, bulk), nets))
    lines, inside, width = [], False, 0.0
    for line in netlist.joined_lines(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        lower = [word.lower() for word in words]
        if lower[0] == ".subckt":
            inside = lower[1] == cell
            continue
        if lower[0] == ".ends":
            inside = False
            continue
        if not inside or len(words) < 6 or lower[5] != kit_model:
            continue
        named = lower[0] == device
        finger = lower[2] == gate and {lower[1], lower[3]} == {drain, source} and lower[4] == bulk
        if not (named or finger) or lower[4] != bulk:
            continue
        lines.append(" ".join([prefix + lower[0], *(renamed[net] for net in lower[1:5]), *words[5:]]))
        width += netlist.width_of(words) or 0.0
    expected = schematic[""].get((cell, device))
    if not lines or expected is None or abs(width / expected - 1) > 0.01:
        raise BenchError(f"the devices in the place of {device} in {cell} add up to {width:.3f} um, not {expected} um")
    return lines


def run_blocks(header, cells, folder):
    """Trim search, operating points, S21, noise and ac runs of the whole circuit, with a current source at g3."""
    deck = netlist.compose(netlist.BENCHES / "model_blocks.sp", header, cells, folder)
    top = folder / "top.spice"
    text = top.read_text()
    if text.lower().count("\n.ends") != 1:
        raise BenchError(f"{top}: expected one subcircuit")
    top.write_text(text.replace("\n.ends", "\niinject 0 g3 dc 0 ac 0\n.ends"))
    (folder / "blocks.sp").write_text(deck)
    netlist.run_ngspice(folder / "blocks.sp", folder / "blocks.log")
    values = rfmeas.read_values(folder / "blocks.log")
    names = [f"{device}_{term}" for device in DEVICES for term in ("vgs", "vds", "vbs")]
    missing = [name for name in ["code", *names] if name not in values]
    if missing:
        raise BenchError(f"blocks.log has no {', '.join(missing)}")
    return {name: values[name] for name in names}, int(values["code"])


def run_sweeps(header, cells, folder, operating):
    """DC sweeps of copies of M1 and M3 with ideal bias at their operating points."""
    deck = netlist.compose(netlist.BENCHES / "model_sweep.sp", header, cells, folder).splitlines()
    text = cells.read_text()
    copies = []
    for device, (cell, schematic_device, nets) in DEVICES.items():
        copies.extend(device_copies(text, cell, schematic_device, nets, f"x{device}_"))
    settings = [f".param {name}={value:.9g}" for name, value in operating.items()]
    if deck[-1].lower() != ".end":
        raise BenchError("sweep deck does not end with .end")
    (folder / "sweep.sp").write_text("\n".join(deck[:-1] + copies + settings + [".end"]) + "\n")
    netlist.run_ngspice(folder / "sweep.sp", folder / "sweep.log")
    names, rows = model.read_table(folder / "sweep.txt")
    offset = rows[:, 0]
    return {device: (offset, model.column(names, rows, f"id_{device}")) for device in DEVICES}


def ac_table(folder, name, *vectors):
    names, rows = model.read_table(folder / name)
    return rows[:, 0], [model.column(names, rows, vector) for vector in vectors]


def figures(folder, operating, sweeps):
    """Every figure of the bench, in print order."""
    out = {}

    # stage gains, fitted over the span of the ac runs
    frequency, (g3, _) = ac_table(folder, "port_hg.txt", "v(xlna.g3)", "v(rf_out)")
    stage1_gain = g3 / INCIDENT
    stage1 = model.fit_resonator(frequency, stage1_gain)
    stage2, impedance = {}, None
    for step in STEPS:
        other, (node, output) = ac_table(folder, f"inject_{step}.txt", "v(xlna.g3)", "v(rf_out)")
        if other.shape != frequency.shape or np.any(other != frequency):
            raise BenchError(f"inject_{step}.txt: frequencies differ from the port run")
        stage2[step] = model.fit_resonator(frequency, output / node)
        if step == "hg":
            impedance = node / INJECTED
    out["g1_db"] = model.db20(stage1(CENTRE))
    for step in STEPS:
        out[f"g2_{step}_db"] = model.db20(stage2[step](CENTRE))
    for name, stage in (("g1", stage1), *((f"g2_{step}", stage2[step]) for step in STEPS)):
        out[f"{name}_f0_ghz"] = stage.f0 / 1e9
        out[f"{name}_q"] = stage.q

    # high-gain s21, model against transistors
    s21_frequency, (s21,) = ac_table(folder, "s21_hg.txt", "s_2_1")
    transistor = model.db20(model.at_frequencies(s21_frequency, s21, BAND))
    modelled = model.db20(model.cascade([stage1, stage2["hg"]], BAND))
    out["s21_model_db"] = modelled.min()
    out["s21_transistor_db"] = transistor.min()
    out["s21_error_db"] = np.abs(modelled - transistor).max()
    out["step_model_db"] = model.db20(stage2["hg"](CENTRE) / stage2["lg"](CENTRE))

    # noise figure by friis, worst point of the band
    names, rows = model.read_table(folder / "noise_hg.txt")
    noise_frequency = rows[:, 0]
    terms = model.input_referred_terms(names, rows, {g: NOISE_GROUPS[g] for g in ("stage1", "stage2", "rest")}, BOARD)
    gain1 = model.at_frequencies(frequency, stage1_gain, noise_frequency)
    available1 = model.available_gain(gain1, model.at_frequencies(frequency, impedance, noise_frequency))
    factor1 = 1 + terms[BOARD] + terms["stage1"]
    factor2 = 1 + terms["stage2"] * available1
    total = np.array([model.friis([f1, f2], [g]) for f1, f2, g in zip(factor1, factor2, available1)]) + terms["rest"]
    worst = int(np.argmax(total))
    transistor_nf = 10 * np.log10(model.noise_factor(model.column(names, rows, "inoise_spectrum")))
    out["nf_board_term"] = terms[BOARD][worst]
    out["nf_stage1_term"] = terms["stage1"][worst]
    out["nf_stage2_term"] = terms["stage2"][worst]
    out["nf_rest_term"] = terms["rest"][worst]
    out["nf_stage1_db"] = 10 * np.log10(factor1[worst])
    out["nf_stage2_db"] = 10 * np.log10(factor2[worst])
    out["ga1_db"] = 10 * np.log10(available1[worst])
    out["nf_frequency_ghz"] = noise_frequency[worst] / 1e9
    out["nf_model_db"] = 10 * np.log10(total[worst])
    out["nf_transistor_db"] = transistor_nf.max()

    # low-gain iip3, each device at its gate and then at the port
    _, (gate1, source1, gate3, source3) = ac_table(folder, "gates_lg.txt", "v(xlna.xs1.gate1)", "v(xlna.xs1.source1)",
                                                   "v(xlna.g3)", "v(xlna.xcore.source3)")
    gains = {"m1": (gate1[0] - source1[0]) / INCIDENT, "m3": (gate3[0] - source3[0]) / INCIDENT}
    amplitudes = {}
    for device, (offset, current) in sweeps.items():
        coefficients = model.polynomial_at(offset, current, 0.0)
        a1, a3 = coefficients[1], coefficients[3]
        if not model.compressive(a1, a3):
            print(f"note: {device} expands at its operating point (a3/a1 = {a3 / a1:.4g} /V^2), "
                  "so its term is from |a3| and the other term is expected to dominate", file=sys.stderr)
        gate = model.gate_amplitude(a1, a3)
        amplitudes[device] = model.port_amplitude(gate, gains[device])
        out[f"{device}_vgs"] = operating[f"{device}_vgs"]
        out[f"{device}_a1"] = a1
        out[f"{device}_a3"] = a3
        out[f"{device}_gate_gain_db"] = model.db20(gains[device])
        out[f"a_iip3_{device}_v"] = gate
        out[f"iip3_{device}_dbm"] = model.available_dbm(amplitudes[device])
    out["iip3_lg_dbm"] = model.available_dbm(model.combined_amplitude(amplitudes.values()))
    return out


def main():
    try:
        header, cells, folder = netlist.signoff_inputs()
        operating, code = run_blocks(header, cells, folder)
        sweeps = run_sweeps(header, cells, folder, operating)
        out = figures(folder, operating, sweeps)
    except (BenchError, model.ModelError, netlist.NetlistError, rfmeas.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for name, value in out.items():
        if not np.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
