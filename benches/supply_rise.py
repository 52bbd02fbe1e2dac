"""Supply-rise bench: the plain deck benches/supply_rise.sp, run on the sign-off netlist of the corner. The
drain currents of M3 and MB3 are summed over their fingers where the core is extracted."""

import sys

import netlist


def main():
    try:
        _, log = netlist.run_with_device_currents("supply_rise.sp")
        print(log)
    except netlist.NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    netlist.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
