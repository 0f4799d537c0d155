#!/usr/bin/env python3
"""Closed loop on transistors at one corner: lock, static phase error and power at N = 8."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import closed_loop as loop  # noqa: E402
import measure  # noqa: E402
from corner import environment, netlist_text  # noqa: E402

# Reference cycles of the one run, by process. The deck can't stop on the settling rule,
# and a run that ends unsettled fails lock, so each length is the settle count measured at
# that process with about ten cycles to spare.
CYCLES = {"tt": 54, "ss": 50, "ff": 53}
LEAST = 40              # the shortest run the settling rule may judge
WINDOW = 20

# The deck starts where acquisition hands over to LOCK, with the fast integral of the
# first 40 updates still to run. The model's settled integral leaves the transistor ring
# about 0.05 % off, and the plain integral (zero near 1.2 MHz) would take longer than the
# run to remove it.
ENTRY = {"PRESET_GEAR": 40}


def main():
    env = environment()
    _, state, _, library, levels = loop.prepare(env, ENTRY)
    band = int(state["PRESET_BAND"])
    first, start_cpu = loop.first_reference(env, library, band, levels)

    # One run of fixed length. The specification's run lasts until it has settled; a run
    # stopped at the first count where it has would hold the same errors (the simulation
    # is causal), so the figures are read there, and the lock flag must hold to the end.
    cycles = CYCLES[loop.process()]
    text, cpu, values, waves = loop.run_deck(env, "loop", library, band, levels, first, cycles)
    errors = phase_errors(env, waves)
    count, difference = measure.settled_at(errors, WINDOW, least=LEAST)
    settled = count is not None
    judged = errors[:count] if settled else errors
    print(f"settled_at_cycles = {count if settled else 0}")
    report(env, waves, errors, judged, settled, difference)
    loop.print_cost(cpu, start_cpu, values, len(errors))
    print(f"cpu_all_runs_s = {cpu + start_cpu:.0f}")


def phase_errors(env, waves):
    vdd = env["vdd"]
    t_ref, v_ref = waves["ref"]
    t_fb, v_fb = waves["fb"]
    return measure.phase_errors(t_ref, v_ref, t_fb, v_fb, vdd / 2)


def report(env, waves, errors, judged, settled, difference):
    vdd = env["vdd"]
    t_lock, v_lock = waves["lock"]
    t_i, i_vdd = waves["ivdd"]
    last = judged[-WINDOW:]
    t0 = last[0][0] - loop.REF_PERIOD / 2
    t1 = t0 + WINDOW * loop.REF_PERIOD
    held = measure.flag_held(t_lock, v_lock, vdd / 2, last[0][0], t_lock[-1])
    locked, spe, worst = measure.lock_figures(judged, held, WINDOW)
    power = measure.mean_power(t_i, i_vdd, vdd, t0, t1)

    print(f"first_error_ps = {errors[0][1] * 1e12:.2f}")
    print(f"settle_difference_ps = {difference * 1e12:.2f}")
    print(f"settled = {int(settled)}")
    print(f"worst_error_ps = {worst * 1e12:.2f}")
    after = [abs(error) for _, error in errors[len(judged):]]
    if after:
        print(f"worst_error_after_ps = {max(after) * 1e12:.2f}")
    print(f"lock_flag = {int(held)}")
    print(f"locked = {int(locked and settled)}")
    print(f"spe_ps = {spe * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    devices, fins = loop.finfet_count(netlist_text(env))
    print(f"transistors = {devices}")
    print(f"fins = {fins}")
    if not settled:
        print(f"the loop did not settle within {len(errors)} reference cycles: the last 20 errors "
              f"average {difference * 1e12:.2f} ps from the 20 before", file=sys.stderr)

    with open(env["dir"] / "errors.txt", "w") as table:
        for when, error in errors:
            table.write(f"{when:.6e} {error:.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
