"""Calibration bench: the plain deck benches/calibration.sp, run on the sign-off netlist of the corner. The
drain currents of M3 and MB3 are summed over their fingers where the core is extracted."""

import sys

import netlist
import rfmeas


def main():
    try:
        folder, log = netlist.run_with_device_currents("calibration.sp")
        print(log)
        rfmeas.post_calibration(folder)
    except (netlist.NetlistError, rfmeas.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    netlist.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
