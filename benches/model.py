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
# the tones of the two-tone bench, 20 MHz apart, and the frequencies of the linearity runs of the blocks deck
TONES = (2.43e9, 2.45e9)
LINEAR_RUNS = ("difference", "sum", "products")
BODY_STEPS = 11

# devices swept at dc: cell, schematic device, and the sweep deck's nets for its drain, gate, source and body
DEVICES = {
    "m1": ("lna_stage1", "xm1", ("drain1", "gate1", "0", "body1")),
    "m3": ("lna_core", "xm3", ("drain3", "gate3", "0", "body3")),
}
# nodes of each device in the blocks deck: gate, drain and source, with the body at vss
PROBES = {
    "m1": ("v(xlna.xs1.gate1)", "v(xlna.xs1.drain1)", "v(xlna.xs1.source1)"),
    "m3": ("v(xlna.g3)", "v(xlna.xcore.drain3)", "v(xlna.xcore.source3)"),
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


def with_injections(netlist_text):
    """The sign-off netlist with a zero current source across the channel of each swept device, named
    iinject_DEVICE in its cell, for the linearity runs of the blocks deck."""
    schematic = schematic_cells()
    lines = netlist.joined_lines(netlist_text)
    for device, (cell, schematic_device, _) in DEVICES.items():
        drain, _, source, _ = netlist.mos_terminals(schematic, cell, schematic_device)
        start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
        if start is None:
            raise BenchError(f"the netlist has no subcircuit {cell}")
        end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
        if end is None:
            raise BenchError(f"subcircuit {cell} has no end")
        body = [line.lower().split() for line in lines[start + 1:end]]
        for net in (drain, source):
            if not any(net in words[1:] for words in body if words and not words[0].startswith("*")):
                raise BenchError(f"net {net} of {schematic_device} is not in the netlist of {cell}")
        lines.insert(end, f"iinject_{device} {drain} {source} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def run_blocks(header, cells, folder):
    """Trim search, operating points, S21, noise and ac runs of the whole circuit, with a current source at g3
    and one across the channel of each swept device."""
    injected = folder / "cells_injected.spice"
    injected.write_text(with_injections(cells.read_text()))
    deck = netlist.compose(netlist.BENCHES / "model_blocks.sp", header, injected, folder)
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
    """DC sweeps of copies of M1 and M3 with ideal bias about their operating points, in gate, drain and body."""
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
    tables = [model.read_table(folder / f"sweep_{step}.txt") for step in range(BODY_STEPS)]
    points = np.concatenate([np.stack([model.column(names, rows, axis) for axis in ("gate", "drain", "body")], axis=1)
                             for names, rows in tables])
    return {device: (points, np.concatenate([model.column(names, rows, f"id_{device}") for names, rows in tables]))
            for device in DEVICES}


def controls(names, rows, device):
    """vgs, vds and vbs of a device, one row a frequency, from a table of its node voltages."""
    gate, drain, source = (model.column(names, rows, probe) for probe in PROBES[device])
    return np.stack([gate - source, drain - source, -source], axis=1)


def linear_runs(folder):
    """Spectra of the intermodulation model from the linearity runs of the blocks deck: the port's gain to
    rf_out and, for each device, its drive from the port, its coupling from every device and its output."""
    names, rows = model.read_table(folder / "linear_port.txt")
    frequency = rows[:, 0]
    gain = model.Spectrum(frequency, model.column(names, rows, "v(rf_out)") / INCIDENT)
    drive = {device: model.Spectrum(frequency, controls(names, rows, device) / INCIDENT) for device in DEVICES}
    injected = {}
    for source in DEVICES:
        tables = [model.read_table(folder / f"linear_{source}_{run}.txt") for run in LINEAR_RUNS]
        injected[source] = (np.concatenate([rows[:, 0] for _, rows in tables]), tables)
    devices = {}
    for device in DEVICES:
        coupling = {}
        for source, (frequency, tables) in injected.items():
            coupling[source] = model.Spectrum(frequency, np.concatenate([controls(names, rows, device)
                                                                         for names, rows in tables]) / INJECTED)
        frequency, tables = injected[device]
        output = model.Spectrum(frequency, np.concatenate([model.column(names, rows, "v(rf_out)")
                                                           for names, rows in tables]) / INJECTED)
        devices[device] = (drive[device], coupling, output)
    return gain, devices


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

    # low-gain iip3 from the taylor series of each device and the linearity runs
    gain, responses = linear_runs(folder)
    devices = {}
    for device, (points, current) in sweeps.items():
        coefficients = model.taylor_fit(points, current)
        drive, coupling, output = responses[device]
        devices[device] = model.Nonlinearity(coefficients, drive, coupling, output)
    product, combined, terms = model.worst_product(devices, gain, TONES)
    difference, first = TONES[1] - TONES[0], min(TONES)
    for device, nonlinearity in devices.items():
        a1, a2, a3 = (nonlinearity.coefficients[(order, 0, 0)] for order in (1, 2, 3))
        if not model.compressive(a1, a3):
            print(f"note: {device} expands at its operating point (a3/a1 = {a3 / a1:.4g} /V^2)", file=sys.stderr)
        centre = nonlinearity.drive(CENTRE)
        out[f"{device}_vgs"] = operating[f"{device}_vgs"]
        out[f"{device}_a1"] = a1
        out[f"{device}_a2"] = a2
        out[f"{device}_a3"] = a3
        out[f"{device}_gate_gain_db"] = model.db20(centre[0])
        out[f"{device}_vds_per_vgs"] = abs(centre[1] / centre[0])
        out[f"{device}_z_difference_ohm"] = abs(nonlinearity.coupling[device](difference)[0])
        out[f"{device}_z_sum_ohm"] = abs(nonlinearity.coupling[device](2 * first)[0])
        out[f"a_iip3_{device}_v"] = model.gate_amplitude(a1, a3)
        out[f"iip3_{device}_dbm"] = model.available_dbm(terms[device])
    out["iip3_product_ghz"] = product / 1e9
    out["iip3_lg_dbm"] = model.available_dbm(combined)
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
    netlist.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
