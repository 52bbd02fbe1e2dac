"""Code margin bench: the code that the logic finds after a supply ramp less the code of a DC trim search,
with the bench current set so that the trial of bit 4 lies a fixed fraction under its target."""

import contextlib
import io
import math
import sys

import netlist
import rfmeas

REFERENCE_UA = 20.0
TRIAL_SHORTFALL = 0.02


class MarginError(Exception):
    pass


def figure(values, name):
    """A finite value of a name = number log, or an error."""
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise MarginError(f"no finite {name} in the log")
    return value


def reference_for_trial(trial_drop, reference_drop, reference_ua=REFERENCE_UA, shortfall=TRIAL_SHORTFALL):
    """Bench current in uA that puts the trial current the given fraction under the target. The drops are
    the replica's at the trial and the reference resistor's at reference_ua, and both scale with current."""
    if not (trial_drop > 0 and reference_drop > 0 and reference_ua > 0 and 0 <= shortfall < 1):
        raise MarginError(f"drops {trial_drop}, {reference_drop} V at {reference_ua} uA give no bench current")
    return reference_ua * trial_drop / reference_drop / (1 - shortfall)


def shortfall_pct(trial_drop, reference_drop):
    """How far the trial lies under the target, in percent."""
    return 100 * (1 - trial_drop / reference_drop)


def with_parameter(deck, name, value):
    """The deck with one more .param line just before its .end, so that it overrides the others."""
    lines = deck.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise MarginError("the deck does not end with .end")
    return "\n".join(lines[:-1] + [f".param {name}={value:.6g}", ".end"]) + "\n"


def run_deck(name, label, iref_ua=None):
    header, cells, folder = netlist.signoff_inputs()
    deck = netlist.compose(netlist.BENCHES / name, header, cells, folder)
    if iref_ua is not None:
        deck = with_parameter(deck, "iref_ua", iref_ua)
    deck = netlist.with_device_currents(deck, cells.read_text())
    (folder / f"{label}.sp").write_text(deck)
    return folder, netlist.run_ngspice(folder / f"{label}.sp", folder / f"{label}.log")


def run():
    first = rfmeas.values_of(run_deck("code_margin.sp", "trial")[1])
    iref_ua = reference_for_trial(figure(first, "trial_drop"), figure(first, "reference_drop"))

    search = rfmeas.values_of(run_deck("code_margin.sp", "search", iref_ua)[1])
    trial, reference = figure(search, "trial_drop"), figure(search, "reference_drop")
    dc_code = figure(search, "code")
    print(f"iref_ua = {iref_ua:.4f}")
    print(f"trial_shortfall_pct = {shortfall_pct(trial, reference):.4f}")
    print(f"dc_code = {dc_code:.0f}")

    folder, log = run_deck("calibration.sp", "run", iref_ua)
    print(log)
    report = io.StringIO()
    with contextlib.redirect_stdout(report):
        rfmeas.post_calibration(folder)
    print(report.getvalue(), end="")
    sar_code = figure(rfmeas.values_of(report.getvalue()), "sar_code")
    print(f"code_margin = {sar_code - dc_code:.0f}")


def main():
    try:
        run()
    except (MarginError, netlist.NetlistError, rfmeas.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    netlist.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
