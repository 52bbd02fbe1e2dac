"""Phase margin of the bias and reference loops, by Middlebrook's double injection at a gate inside each loop."""

import sys

import numpy as np

import netlist
import rfmeas

# loop name: the cell, and the instance whose gate is cut; the gate side is the loop's input
LOOPS = {
    "mb1": ("lna_stage1", "xmsense"),
    "ctat": ("lna_ref", "xctat_follower"),
    "mb3": ("lna_core", "xmb3"),
    "vcas": ("lna_core", "xmrfb"),
}


# operating points that the deck prints before the loop runs
OPERATING_POINTS = {"vcas", "pullup_vgs", "bus_on_drop", "pair_vgs", "pair_vth", "pair_vds", "tail_vds"}


class LoopError(Exception):
    pass


def stand_ins(text, loops, schematic):
    """Instances of the netlist to cut for each loop: the named instance where the netlist holds it, or
    else every device that stands in its place (the fingers of an extracted layout), found as the
    schematic's device by its gate, its drain and source nets and its model."""
    netlist_cells = netlist.subcircuits(text)
    chosen = {}
    for name, (cell, instance) in loops.items():
        if netlist.mos_terminals(netlist_cells, cell, instance) is not None:
            chosen[name] = {instance}
            continue
        terminals = netlist.mos_terminals(schematic, cell, instance)
        if terminals is None:
            raise LoopError(f"no instance found for loop {name}")
        drain, gate, source, model = terminals
        chosen[name] = {words[0] for words in netlist_cells.get(cell, [])
                        if len(words) >= 6 and words[-1] == model and words[2] == gate
                        and (words[1], words[3]) in ((drain, source), (source, drain))}
        if not chosen[name]:
            raise LoopError(f"no device of {cell} stands in the place of {instance} for loop {name}")
    return chosen


def insert_probes(text, loops, schematic=None):
    """The netlist with each loop cut at the gate of its instance (or of every device in its place), and
    a series voltage source and a shunt current source placed at the cut. The driven side keeps the
    node's name."""
    chosen = stand_ins(text, loops, schematic or {})
    lines = netlist.joined_lines(text)
    nodes = {}
    cell = None
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            for name, (loop_cell, _) in loops.items():
                if loop_cell == cell and name in nodes:
                    node = nodes[name]
                    out.append(f"vloop_{name} {node} loop_{name} dc 0 ac {{vinj_{name}}}")
                    out.append(f"iloop_{name} 0 {node} dc 0 ac {{iinj_{name}}}")
            cell = None
        else:
            for name, (loop_cell, instance) in loops.items():
                if cell == loop_cell and words and words[0].lower() in chosen[name]:
                    if len(words) < 5:
                        raise LoopError(f"{instance} in {loop_cell} is not a transistor")
                    if nodes.setdefault(name, words[2].lower()) != words[2].lower():
                        raise LoopError(f"the devices in the place of {instance} in {loop_cell} differ in their gate")
                    words[2] = f"loop_{name}"
                    line = " ".join(words)
        out.append(line)
    missing = sorted(set(loops) - set(nodes))
    if missing:
        raise LoopError(f"no instance found for loop {', '.join(missing)}")
    return "\n".join(out) + "\n"


def schematic_cells():
    """Instance lines of the project's schematics, by cell."""
    cells = {}
    for path in sorted((netlist.ROOT / "spice").glob("lna_*.spice")):
        cells.update(netlist.subcircuits(path.read_text()))
    return cells


def loop_gain(voltage_run, current_run):
    """Return ratio T from the two injections at one cut: voltage injection gives Tv = -v(driven)/v(gate),
    current injection into the driven side gives Ti = 1/i_forward - 1, and 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    v_driven, v_gate, _ = voltage_run
    _, _, i_forward = current_run
    if np.any(v_gate == 0) or np.any(i_forward == 0):
        raise LoopError("a probe carried no signal")
    tv = -v_driven / v_gate
    ti = 1 / i_forward - 1
    return (tv * ti - 1) / (2 + tv + ti)


def phase_margin_deg(frequency, gain):
    """Worst phase margin over every unity crossing of a negative-feedback loop gain."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency is not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise LoopError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: not negative feedback")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise LoopError("loop gain never crosses one")
    margins = []
    for k in crossings:
        a, b = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = a / (a - b)
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return min(margins)


def read_run(path):
    """Frequency and the three complex columns (driven node, gate node, probe current) of a wrdata table."""
    try:
        frequency, columns = rfmeas.complex_vectors(path, 3)
    except rfmeas.MeasureError as error:
        raise LoopError(str(error)) from None
    return frequency, columns


def run():
    header, cells, folder = netlist.signoff_inputs()
    probed = folder / "loops_cells.spice"
    probed.write_text(insert_probes(cells.read_text(), LOOPS, schematic_cells()))
    (folder / "run.sp").write_text(netlist.compose(netlist.BENCHES / "loops.sp", header, probed, folder))
    log = netlist.run_ngspice(folder / "run.sp", folder / "run.log")
    for line in log.splitlines():
        if line.split("=")[0].strip() in OPERATING_POINTS:
            print(line.strip())
    margins = {}
    for name in LOOPS:
        frequency, voltage_run = read_run(folder / f"voltage_{name}.txt")
        other, current_run = read_run(folder / f"current_{name}.txt")
        if other.shape != frequency.shape or np.any(other != frequency):
            raise LoopError(f"loop {name}: the two injections differ in frequency")
        margins[name] = phase_margin_deg(frequency, loop_gain(voltage_run, current_run))
    print(report(margins))


def report(margins):
    """Each loop's margin, then the worst of them."""
    if not margins:
        raise LoopError("no loop was measured")
    lines = [f"loop_{name}_pm_deg = {margin:.2f}" for name, margin in margins.items()]
    lines.append(f"phase_margin_deg = {min(margins.values()):.2f}")
    return "\n".join(lines)


def main():
    try:
        run()
    except (LoopError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    netlist.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
