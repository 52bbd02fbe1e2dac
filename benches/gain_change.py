"""Gain-change bench: the plain deck benches/gain_change.sp, run on the sign-off netlist of the corner, and
the supply current, M3 current and vcas after each change of the steering pins."""

import sys

import numpy as np

import netlist
import rfmeas

WINDOW = 10e-9
SETTLED = 100e-9
M3_BAND = 0.01


def running_mean(time, value, window, start, stop, step=0.1e-9):
    """Means over every window of the given length that lies in [start, stop], the window's start on a grid
    of `step`. The integral is exact for the piecewise-linear waveform that the simulator wrote."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < start + window <= stop <= time[-1]:
        raise rfmeas.MeasureError("window outside the run")
    if np.any(np.diff(time) <= 0):
        raise rfmeas.MeasureError("time is not increasing")
    integral = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    starts = np.arange(start, stop - window + step / 2, step)
    return (np.interp(starts + window, time, integral) - np.interp(starts, time, integral)) / window


def change_figures(time, supply, m3, vcas, change, end):
    """Figures of one gain change at `change`, settled over the last SETTLED before `end`: the worst
    WINDOW mean of the supply current against its settled value and the deepest M3 current under its
    own, both in percent, the time for M3 to stay within M3_BAND, and vcas settled before the change
    and at its lowest after it."""
    time = np.asarray(time, float)
    if not time[0] + SETTLED <= change < end - SETTLED <= time[-1]:
        raise rfmeas.MeasureError("change outside the run")
    supply_settled = rfmeas.average(time, supply, end - SETTLED, end)
    m3_settled = rfmeas.average(time, m3, end - SETTLED, end)
    if supply_settled <= 0 or m3_settled <= 0:
        raise rfmeas.MeasureError("settled current is not positive")
    means = running_mean(time, supply, WINDOW, change, end)
    inside = (time >= change) & (time <= end)
    m3_inside = np.interp(np.concatenate(([change], time[inside], [end])), time, m3)
    time_inside = np.concatenate(([change], time[inside], [end]))
    outside = np.abs(m3_inside / m3_settled - 1) > M3_BAND
    if outside[-1]:
        raise rfmeas.MeasureError("m3 never settles before the next change")
    settle = 0.0 if not outside.any() else time_inside[np.nonzero(outside)[0][-1] + 1] - change
    vcas_inside = np.interp(time_inside, time, vcas)
    return {
        "supply_dev_pct": 100 * np.max(np.abs(means / supply_settled - 1)),
        "m3_dip_pct": max(0.0, 100 * (1 - np.min(m3_inside) / m3_settled)),
        "m3_settle_us": 1e6 * settle,
        "vcas_before_v": rfmeas.average(time, vcas, change - SETTLED, change),
        "vcas_low_v": float(np.min(vcas_inside)),
    }


def post(folder):
    if not (folder / "run.log").is_file():
        raise rfmeas.MeasureError(f"{folder / 'run.log'}: missing")
    values = rfmeas.read_values(folder / "run.log")
    changes = rfmeas.needed(values, "change_1", "change_2", "change_3", "change_4")
    data = rfmeas.read_table(folder / "gain_change.txt", 6)
    time, supply, m3, vcas = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    ends = changes[1:] + [time[-1]]
    worst = {}
    for number, (change, end) in enumerate(zip(changes, ends), 1):
        figures = change_figures(time, supply, m3, vcas, change, end)
        for name, value in figures.items():
            print(f"{name}_{number} = {value:.4f}")
            if name == "vcas_low_v":
                worst[name] = min(worst.get(name, value), value)
            elif name != "vcas_before_v":
                worst[name] = max(worst.get(name, value), value)
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")


def main():
    try:
        folder, log = netlist.run_with_device_currents("gain_change.sp")
        print(log)
        post(folder)
    except (netlist.NetlistError, rfmeas.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    netlist.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
