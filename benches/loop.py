#!/usr/bin/env python3
"""Closed loop on transistors at one corner: lock, static phase error and power at N = 8.

Where the whole transistor run would pass 30 minutes a corner and no row there needs it, the
specification's two runs serve in its place: the settling run on the model fitted at that
corner, and ten reference cycles on transistors, started in lock, which show the right count
and a correction of the right sign. Each figure names its run; the power at 4 GHz comes from
the ten-cycle run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import closed_loop as loop  # noqa: E402
import measure  # noqa: E402
from corner import environment, netlist_text  # noqa: E402

# Reference cycles of the whole run, by process. The deck can't stop on the settling rule,
# and a run that ends unsettled fails lock, so each length is the settle count measured at
# that process with cycles to spare (46, 47 and 47 in the clean-clone CI at f3b8b9d).
CYCLES = {"tt": 54, "ss": 50, "ff": 53}
LEAST = 40              # the shortest run the settling rule may judge
WINDOW = 20

# The deck starts where acquisition hands over to LOCK, with the fast integral of the
# first 40 updates still to run. The model's settled integral leaves the transistor ring
# about 0.05 % off, and the plain integral (zero near 1.2 MHz) would take longer than the
# run to remove it.
ENTRY = {"PRESET_GEAR": 40}

# The whole run's deck alone costs 38.6 and 52.6 CPU-minutes at tt and ff (clean-clone CI at
# f3b8b9d), where only lock and the power at 4 GHz are judged, so the split serves there. The
# static phase error is judged at ss on the whole closed-loop run, which stays.
SPLIT = {"tt", "ff"}
SPLIT_CYCLES = 10
POWER_FROM = 2          # the ten-cycle run's power: 8 reference periods from its third REF edge
SPLIT_MODEL_CYCLES = 120  # the model's settling run: the settling rule is judged, the flag held to its end
WHOLE = "SADRING_LOOP_WHOLE"  # "1" runs the whole transistor run where the split serves (make demo)


def split_here():
    whole = os.environ.get(WHOLE, "")
    if whole not in ("", "0", "1"):
        raise loop.LoopError(f"{WHOLE} = {whole!r}: give 1 for the whole run or leave it unset")
    return loop.process() in SPLIT and whole != "1"


def main():
    env = environment()
    params, state, workdir, library, levels = loop.prepare(env, ENTRY)
    band = int(state["PRESET_BAND"])
    first, start_cpu = loop.first_reference(env, library, band, levels)
    if split_here():
        split(env, params, state, workdir, library, band, levels, first, start_cpu)
        return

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


def split(env, params, state, workdir, library, band, levels, first, start_cpu):
    """The specification's two runs in place of the whole transistor run."""
    print("split = 1")
    vdd = env["vdd"]
    text, cpu, values, waves = loop.run_deck(env, "ten_cycles", library, band, levels, first, SPLIT_CYCLES,
                                             extra={"ckdiv": "v(xtop.ckdiv)", "state2": "v(state2_a)",
                                                    "state1": "v(state1_a)", "state0": "v(state0_a)"})
    errors = phase_errors(env, waves)
    if len(errors) != SPLIT_CYCLES:
        raise loop.LoopError(f"{len(errors)} phase errors in the ten-cycle run, not {SPLIT_CYCLES}")
    errors_ps = [error * 1e12 for _, error in errors]
    fb = measure.crossings(*waves["fb"], vdd / 2, "rise")
    ck = measure.crossings(*waves["ckdiv"], vdd / 2, "rise")
    counts = measure.edges_per_period(fb[fb >= errors[0][0] - loop.REF_PERIOD / 2], ck)
    count_ok = len(counts) >= SPLIT_CYCLES - 1 and all(count == loop.RATIO for count in counts)
    sign_ok, slope = measure.correction_toward_zero(errors_ps)
    # The lock flag needs 16 updates in the window, more than the run has, so the run shows
    # that the logic stays in LOCK (state 4) instead; the model's settling run shows the flag.
    held = True
    for bit, high in (("state2", True), ("state1", False), ("state0", False)):
        t_bit, v_bit = waves[bit]
        level = v_bit if high else vdd - v_bit
        held = held and measure.flag_held(t_bit, level, vdd / 2, errors[0][0], t_bit[-1])
    print(f"ten_cycle_first_error_ps = {errors_ps[0]:.2f}")
    print(f"ten_cycle_last_error_ps = {errors_ps[-1]:.2f}")
    print(f"ten_cycle_slope_ps_per_cycle = {slope:.3f}")
    print(f"ten_cycle_fewest_edges = {min(counts)}")
    print(f"ten_cycle_most_edges = {max(counts)}")
    print(f"ten_cycle_count_ok = {int(count_ok)}")
    print(f"ten_cycle_sign_ok = {int(sign_ok)}")
    print(f"ten_cycle_lock_state = {int(held)}")
    t_i, i_vdd = waves["ivdd"]
    t0 = errors[POWER_FROM][0] - loop.REF_PERIOD / 2
    power = measure.mean_power(t_i, i_vdd, vdd, t0, t0 + (SPLIT_CYCLES - POWER_FROM) * loop.REF_PERIOD)
    print(f"power_mw = {power * 1e3:.3f}")

    # the settling run on the model, from the same state and the ten-cycle run's first error
    from model import run as model_run
    model_state = dict(state, **ENTRY)
    times, model_errors, flags = model_run.settling_run(params, model_state, workdir, errors_ps[0],
                                                        SPLIT_MODEL_CYCLES)
    pairs = [(t * 1e-12, e * 1e-12) for t, e in zip(times, model_errors)]
    count, difference = measure.settled_at(pairs, WINDOW, least=LEAST)
    settled = count is not None
    judged = pairs[:count] if settled else pairs
    model_held = all(flags[len(judged) - WINDOW:])
    model_locked, model_spe, model_worst = measure.lock_figures(judged, model_held, WINDOW)
    print(f"model_first_error_ps = {model_errors[0]:.2f}")
    print(f"model_settled_at_cycles = {count if settled else 0}")
    print(f"model_settle_difference_ps = {difference * 1e12:.2f}")
    print(f"model_worst_error_ps = {model_worst * 1e12:.2f}")
    print(f"model_lock_flag = {int(model_held)}")
    print(f"model_spe_ps = {model_spe * 1e12:.2f}")
    print(f"model_locked = {int(model_locked and settled)}")

    locked = model_locked and settled and count_ok and sign_ok and held
    print(f"locked = {int(locked)}")
    loop.print_cost(cpu, start_cpu, values, len(errors))
    print(f"cpu_all_runs_s = {cpu + start_cpu:.0f}")
    with open(env["dir"] / "errors.txt", "w") as table:
        table.write("# ten-cycle run on transistors: REF edge (s), error (s)\n")
        for when, error in errors:
            table.write(f"{when:.6e} {error:.6e}\n")
        table.write("# settling run on the model: REF edge (s), error (s), lock flag\n")
        for (when, error), flag in zip(pairs, flags):
            table.write(f"{when:.6e} {error:.6e} {flag}\n")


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
