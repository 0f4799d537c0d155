#!/usr/bin/env python3
"""Phase step on transistors against the model: REF 100 ps ahead in lock at N = 8."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import closed_loop as loop  # noqa: E402
import measure  # noqa: E402
from corner import environment  # noqa: E402

BEFORE = 3              # reference cycles ahead of the step, the fewest the model's stimulus allows
CYCLES = 40
STEP_PS = 100.0


def main():
    env = environment()
    vdd = env["vdd"]
    params, state, workdir, library, levels = loop.prepare(env)
    band = int(state["PRESET_BAND"])

    first, start_cpu = loop.first_reference(env, library, band, levels)
    text, cpu, values, waves = loop.run_deck(env, "step", library, band, levels, first,
                                             BEFORE + CYCLES, step_at=BEFORE)
    t_ref, v_ref = waves["ref"]
    t_fb, v_fb = waves["fb"]
    errors = measure.phase_errors(t_ref, v_ref, t_fb, v_fb, vdd / 2)

    # the first stepped REF edge comes 100 ps early, so half a period ahead of it is safe
    after = measure.errors_after(errors, first + (BEFORE - 0.5) * loop.REF_PERIOD, CYCLES)
    measured = [e * 1e12 for _, e in after]
    before = [e * 1e12 for t, e in errors if t < after[0][0]]
    if len(before) != BEFORE:
        raise loop.LoopError(f"{len(before)} phase errors before the step, not {BEFORE}")

    # The model starts from the same state and the deck's first phase error, and takes the
    # step at the same REF edge.
    from model import run as model_run
    model_before, expected = model_run.step_response(params, state, workdir, before[0], BEFORE,
                                                     CYCLES, STEP_PS)

    print(f"first_error_ps = {before[0]:.2f}")
    print(f"model_first_error_ps = {model_before[0]:.2f}")
    print(f"error_before_step_ps = {before[-1]:.2f}")
    print(f"model_before_step_ps = {model_before[-1]:.2f}")
    print(f"transistor_first_ps = {measured[0]:.2f}")
    print(f"model_first_ps = {expected[0]:.2f}")
    differences = [abs(mine - theirs) for mine, theirs in zip(measured, expected)]
    print(f"worst_cycle = {differences.index(max(differences))}")
    print(f"model_err_pct = {measure.model_error_pct(measured, expected, STEP_PS, CYCLES):.2f}")
    loop.print_cost(cpu, start_cpu, values, len(errors))

    with open(env["dir"] / "step.txt", "w") as table:
        table.write("# cycle transistor_ps model_ps, cycle 0 at the step\n")
        for k, (mine, theirs) in enumerate(zip(before, model_before)):
            table.write(f"{k - BEFORE} {mine:.3f} {theirs:.3f}\n")
        for k, (mine, theirs) in enumerate(zip(measured, expected)):
            table.write(f"{k} {mine:.3f} {theirs:.3f}\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError) as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
