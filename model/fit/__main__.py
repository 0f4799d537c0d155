"""The fit alone at the corner of signoff's environment: python3 -m model.fit."""

import sys

from corner import environment

from . import FitError, fit, printed


def main():
    env = environment()
    cpu = {}
    params = fit(env, cpu)
    for line in printed(params):
        print(line)
    point = cpu.pop("operating_point")
    print(f"fit_point_band = {point['band']}")
    print(f"fit_point_vreg_v = {point['vreg_v']:.5f}")
    print(f"fit_point_code = {point['code']}")
    print(f"fit_slew_down_v_per_ns = {point['slew_down_v_per_ns']:.5g}")
    print(f"fit_slew_up_v_per_ns = {point['slew_up_v_per_ns']:.5g}")
    print(f"fit_ldo_psrr_ring_200mhz_db = {point['ripple_check_db']:.4g}")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
