#!/usr/bin/env python3
"""Model bench: block fits at the corner, then the divider's restarts, lock time, bandwidth, droop and supply-induced jitter on the real-number model."""

import argparse
import json
import math

import numpy as np
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# This file is model.py too, so the project root goes ahead of benches/ and the
# package model/ is found before this script.
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import analysis, div_restart  # noqa: E402
from model.analysis import AnalysisError  # noqa: E402
from model.run import ModelError, build, logic_presets, simulate  # noqa: E402

RATIOS = [4, 5, 6, 7, 8]
START_PHASES = 8                       # the specification's fixed start phases, 250 ps apart
PHASE_STEP_PS = 250.0
SWEEP_STEP_PS = 5.0                    # every start phase over a reference period
LOCK_RUN = 420
HOLD = 100
LOCK_WORKERS = 2

# modulation periods of whole reference cycles, 1 to 62.5 MHz
MODULATION_PERIODS = [500, 250, 125, 80, 50, 40, 32, 25, 20, 16, 12, 10, 8]
MODULATION_STEPS = [0.3, 0.8]          # amplitudes in TDC steps
GAIN_MARGINS = [0.85, 1.15]            # PI gains written off nominal, printed and not judged
JITTER_RMS_PS = 2.0
AFTER_LOCK = 300

RIPPLE_MV = 10.0
RIPPLE_MHZ = [round(f, 3) for f in (200.0 ** (k / 11.0) for k in range(12))]
RIPPLE_RATIOS = [4, 8]

DROOP_RATIO = 8
DROOP_RUN = 400

REF_MHZ = 500.0
REF_PERIOD_PS = 1e6 / REF_MHZ
LOCK_LIMIT = 150
RANDOM_CORNERS = {"ss"}


def note(text):
    print(f"model: {text}", flush=True)


class Bench:
    def __init__(self, params, workdir):
        self.params = params
        self.workdir = Path(workdir)
        self.binary = build(params, self.workdir, jobs=2)
        self.runs = 0
        self.counting = threading.Lock()

    def run(self, name, arguments, keep_log=True):
        with self.counting:
            self.runs += 1
        return simulate(self.binary, arguments, self.workdir / f"{name}.log" if keep_log else None)

    # The model divider alone, driven by the CK, REF and SYNC edges of the fit's transistor
    # restarts, against the transistor divider's FB rises
    def restart(self):
        record = self.params.get("div_restarts")
        if record is None:
            raise ModelError("the parameters hold no transistor restarts (div_restarts), so there is nothing to check")
        folder = self.workdir / "div_restart"
        binary, build_seconds = div_restart.build(self.params, folder)
        rises, run_seconds = div_restart.run(binary, record, folder)
        rows = div_restart.compare(record, rises)
        for row in rows:
            found = []
            for side in ("transistor", "model"):
                edges = ", ".join(str(edge) for edge, _ in row[side])
                times = ", ".join(f"{time - row['ref_ps']:.1f}" for _, time in row[side])
                found.append(f"CK edges {edges} at {times} ps" if row[side] else "no rise")
            verdict = "MISMATCH" if row["mismatch"] else f"{row['worst_ps']:.2f} ps apart"
            note(f"restart at {row['ref_ps'] / 1000:.3f} ns, lead {row['lead_ps']:.1f} ps: FB after REF on "
                 f"{found[0]} on transistors, {found[1]} on the model ({verdict})")
        note(f"restart: release {self.params['div_release_ps']:.2f} ps, tolerance {div_restart.TOLERANCE_PS:.1f} ps, "
             f"{build_seconds + run_seconds:.1f} CPU-seconds for the build and run")
        print(f"div_restart_mismatches = {sum(row['mismatch'] for row in rows)}", flush=True)

    # Lock time over ratios and the ring's start phase against REF, in steps of
    # SWEEP_STEP_PS over a whole reference period. The specification's eight fixed
    # phases are among them and give lock_cycles; every phase gives lock_cycles_phases.
    def lock_cycles(self):
        delays = [k * SWEEP_STEP_PS for k in range(round(REF_PERIOD_PS / SWEEP_STEP_PS))]
        fixed = [k * PHASE_STEP_PS for k in range(START_PHASES)]
        if any(delay not in delays for delay in fixed):
            raise ModelError("the fixed start phases are not on the sweep's grid")

        def one(job):
            ratio, delay = job
            trace = self.run(f"lock_n{ratio}_d{delay:.0f}", [
                "mode=cold", f"ratio={ratio}", f"cycles={LOCK_RUN}", f"stop_held={HOLD + 1}",
                f"ring_delay={delay:.1f}"], keep_log=delay in fixed)
            cycles = analysis.lock_cycles(trace["lock"], HOLD)
            # not locked and held within the run: the run's length stands as the figure
            return LOCK_RUN + 1 if cycles is None else cycles

        jobs = [(ratio, delay) for ratio in RATIOS for delay in delays]
        with ThreadPoolExecutor(max_workers=LOCK_WORKERS) as pool:
            found = dict(zip(jobs, pool.map(one, jobs)))

        for ratio in RATIOS:
            for phase, delay in enumerate(fixed):
                note(f"lock N = {ratio}, start phase {phase} ({delay:.0f} ps): {found[ratio, delay]} cycles")
        for ratio in RATIOS:
            cycles = [found[ratio, delay] for delay in delays]
            slowest = delays[int(np.argmax(cycles))]
            over = [delay for delay in delays if found[ratio, delay] > LOCK_LIMIT]
            note(f"lock N = {ratio}, {len(delays)} start phases: median {np.median(cycles):.0f}, worst {max(cycles)} "
                 f"cycles at {slowest:.0f} ps, {len(over)} over {LOCK_LIMIT}"
                 + (f" ({', '.join(f'{d:.0f}' for d in over[:12])}{' ...' if len(over) > 12 else ''} ps)" if over else ""))
        unheld = [job for job, cycles in found.items() if cycles > LOCK_RUN]
        if unheld:
            note(f"no lock held {HOLD} cycles within {LOCK_RUN} at {len(unheld)} runs, first N = {unheld[0][0]}, "
                 f"{unheld[0][1]:.0f} ps")
        print(f"lock_cycles = {max(found[ratio, delay] for ratio in RATIOS for delay in fixed)}", flush=True)
        print(f"lock_cycles_phases = {max(found.values())}", flush=True)

    # Closed-loop transfer at one ratio and amplitude. The zero-bin weight is held
    # from the modulation's start, at the value it adapted to in jitter alone, because
    # a real reference has no modulation for the weight's servo to follow.
    def transfer_sweep(self, ratio, amplitude_ps, index, gain_word=0):
        frequencies, gains = [], []
        for period in MODULATION_PERIODS:
            mhz = REF_MHZ / period
            settle = max(200, period)
            window = math.ceil(max(2000, 3 * period) / period) * period
            trace = self.run(f"bw_n{ratio}_a{index}_m{period}_g{gain_word:x}", [
                "mode=cold", f"ratio={ratio}", f"cycles={LOCK_RUN + AFTER_LOCK + settle + window + 10}",
                f"after_lock={AFTER_LOCK}", f"stimulus_cycles={settle + window + 2}",
                f"modulation={amplitude_ps:.4f}", f"modulation_mhz={mhz:.6f}",
                f"jitter={JITTER_RMS_PS}", f"seed={1000 * ratio + 100 * index + period}",
                f"gain_word={gain_word:x}", "hold_weight"])
            if trace["stimulus"] is None:
                raise ModelError(f"N = {ratio}: no lock, so no modulation was applied")
            first = trace["stimulus"][0] + settle
            times, errors, cycles = analysis.pairs_only(trace, first)
            keep = cycles < first + window
            times, errors = times[keep], errors[keep]
            if times.size < 0.95 * window:
                raise ModelError(f"N = {ratio}, {mhz:.2f} MHz: {times.size} pairs in a window of {window}")
            grid = times[0] + 2000.0 * np.round((times - times[0]) / 2000.0)
            reference = times - grid
            output = reference + errors
            response = analysis.transfer(grid, reference, output, mhz)
            frequencies.append(mhz)
            gains.append(20 * math.log10(abs(response)))
        return analysis.bandwidth_and_peaking(frequencies, gains), frequencies, gains

    def bandwidth(self):
        step = self.params["tdc_step_ps"]
        failed = []
        for ratio in RATIOS:
            bandwidths, peakings = [], []
            try:
                for index, fraction in enumerate(MODULATION_STEPS):
                    (bandwidth, peaking), frequencies, gains = self.transfer_sweep(ratio, fraction * step, index)
                    note(f"N = {ratio}, modulation {fraction * step:.2f} ps: bandwidth {bandwidth:.2f} MHz, "
                         f"peaking {peaking:.2f} dB; gain dB " +
                         " ".join(f"{f:.3g}:{g:+.2f}" for f, g in zip(frequencies, gains)))
                    bandwidths.append(bandwidth)
                    peakings.append(peaking)
            except (ModelError, AnalysisError) as error:
                # this ratio prints nothing; the others still run
                note(f"N = {ratio}: no bandwidth: {error}")
                failed.append(ratio)
                continue
            print(f"bw_mhz = {analysis.worst_bandwidth(bandwidths):.3f}", flush=True)
            print(f"peaking_db = {max(peakings):.3f}", flush=True)
        if failed:
            raise ModelError(f"no bandwidth at N = {', '.join(map(str, failed))}")

    # The PI gains written a step off nominal stand for a calibration error. The
    # register holds whole Q4.4 steps, so the factor reached is printed.
    def gain_margin(self):
        defaults = logic_presets()
        nominal = [defaults["PRESET_KP"], defaults["PRESET_KI"], defaults["PRESET_KQ0"]]
        step = self.params["tdc_step_ps"]
        for margin in GAIN_MARGINS:
            gains = [min(255, max(1, round(g * margin))) for g in nominal]
            word = gains[0] | gains[1] << 8 | gains[2] << 16
            reached = ", ".join(f"{g / n:.3f}" for g, n in zip(gains, nominal))
            worst_bandwidth, worst_peaking = [], []
            for ratio in RATIOS:
                for index, fraction in enumerate(MODULATION_STEPS):
                    (bandwidth, peaking), _, _ = self.transfer_sweep(ratio, fraction * step, index, word)
                    worst_bandwidth.append(bandwidth)
                    worst_peaking.append(peaking)
            note(f"gains x{margin} (KP, KI, KQ0 x {reached}): bandwidth {min(worst_bandwidth):.2f} to "
                 f"{max(worst_bandwidth):.2f} MHz, peaking up to {max(worst_peaking):.2f} dB over N = 4..8")

    # droop at 4.0 GHz
    def droop(self):
        trace = self.run("droop", [
            "mode=cold", f"ratio={DROOP_RATIO}", f"cycles={LOCK_RUN + AFTER_LOCK + DROOP_RUN}",
            f"after_lock={AFTER_LOCK}", f"stimulus_cycles={DROOP_RUN}", "droop"])
        if trace["stimulus"] is None:
            raise ModelError("no lock before the droop")
        start = trace["stimulus"][0] + 1
        cycles, searched = analysis.relock_cycles(trace["error_ps"], trace["lock"], trace["state"], start)
        if searched:
            note(f"band search during the droop recovery: {cycles} cycles to the end of the run counted")
        worst = float(abs(trace["error_ps"][start:]).max())
        note(f"droop: largest |e| after the droop's start {worst:.1f} ps")
        print(f"droop_relock_cycles = {cycles}", flush=True)

    # supply-induced jitter
    def supply_jitter(self):
        # The loop's own pattern (sigma-delta, code steps, Q = 0 dither) on a clean supply, over
        # the same window as the ripple runs, is a term of the ripple runs' figure.
        pattern = None
        for ratio in RIPPLE_RATIOS:
            settle, window = 250, 1000
            trace = self.run(f"sij_n{ratio}_clean", [
                "mode=cold", f"ratio={ratio}", f"cycles={LOCK_RUN + AFTER_LOCK + settle + window + 10}",
                f"after_lock={AFTER_LOCK}", f"stimulus_cycles={settle + window}",
                f"edges_after={settle}", "ripple=0", f"ripple_mhz={RIPPLE_MHZ[0]}"])
            if trace["stimulus"] is None:
                raise ModelError(f"N = {ratio}: no lock on a clean supply")
            edges = trace["edges_ps"]
            span_ns = (edges[-1] - edges[0]) / 1000.0 if edges.size else 0.0
            if span_ns < 1990.0:
                raise ModelError(f"N = {ratio}, clean supply: CKOUT window of {span_ns:.0f} ns is too short")
            tie = analysis.tie_peak_to_peak(edges, period_ps=1e6 / (REF_MHZ * ratio))
            note(f"clean supply N = {ratio}: TIE {tie:.2f} ps peak-to-peak over {span_ns:.0f} ns")
            pattern = tie if pattern is None else max(pattern, tie)
        print(f"sij_clean_pp_ps = {pattern:.3f}", flush=True)

        worst = None
        for ratio in RIPPLE_RATIOS:
            for index, mhz in enumerate(RIPPLE_MHZ):
                period_cycles = math.ceil(REF_MHZ / mhz)
                settle = max(250, period_cycles)
                window = max(1000, 3 * period_cycles)
                trace = self.run(f"sij_n{ratio}_f{index}", [
                    "mode=cold", f"ratio={ratio}", f"cycles={LOCK_RUN + AFTER_LOCK + settle + window + 10}",
                    f"after_lock={AFTER_LOCK}", f"stimulus_cycles={settle + window}",
                    f"edges_after={settle}", f"ripple={RIPPLE_MV}", f"ripple_mhz={mhz}"])
                if trace["stimulus"] is None:
                    raise ModelError(f"N = {ratio}: no lock, so no ripple was applied")
                edges = trace["edges_ps"]
                span_ns = (edges[-1] - edges[0]) / 1000.0 if edges.size else 0.0
                if span_ns < 1990.0 or span_ns * mhz * 1e-3 < 2.99:
                    raise ModelError(f"N = {ratio}, {mhz} MHz: CKOUT window of {span_ns:.0f} ns is too short")
                tie = analysis.tie_peak_to_peak(edges, period_ps=1e6 / (REF_MHZ * ratio))
                note(f"supply ripple N = {ratio}, {mhz} MHz: TIE {tie:.2f} ps peak-to-peak over {span_ns:.0f} ns")
                worst = tie if worst is None else max(worst, tie)
        print(f"sij_pp_ps = {worst:.3f}", flush=True)


def random_jitter(env, params, workdir):
    if not (ROOT / "model" / "jitter.py").is_file():
        raise ModelError("model/jitter.py is not in the tree, so there is no random-jitter estimate")
    if env is None:
        raise ModelError("the random-jitter estimate needs the corner's environment (run under signoff)")
    from model.jitter import estimate
    result = estimate(env, params, workdir)
    for name, value in result.items():
        if name != "rj_rms_ps" and isinstance(value, (int, float)):
            note(f"random jitter estimate, {name}: {value:.3f}")
    print(f"rj_rms_ps = {float(result['rj_rms_ps']):.3f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file (JSON) in place of the fit, outside signoff")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--only", help="comma-separated experiments: restart,lock,bandwidth,margin,droop,jitter,random")
    args = parser.parse_args()
    started = os.times()
    failures = []

    env = None
    try:
        if args.params:
            params = json.loads(Path(args.params).read_text())
            workdir = Path(args.out or "build/model").resolve()
            note(f"parameters from {args.params}, not fitted")
        else:
            from corner import environment
            env = environment()
            from model.fit import fit
            params = fit(env)
            workdir = env["dir"] / "model"
        bench = Bench(params, workdir)
    except Exception as error:  # a missing fit, a failed fit or build stops the bench
        print(f"model: FAILED before any run: {type(error).__name__}: {error}", flush=True)
        return 1

    experiments = [("restart", bench.restart), ("lock", bench.lock_cycles), ("bandwidth", bench.bandwidth),
                   ("margin", bench.gain_margin), ("droop", bench.droop),
                   ("jitter", bench.supply_jitter),
                   ("random", lambda: random_jitter(env, params, workdir))]
    # Under signoff the random-jitter estimate runs only where its row is judged, and the gain
    # margins, which no row judges, only when asked for; each costs minutes of CPU a corner.
    if args.only:
        chosen = set(args.only.split(","))
    else:
        chosen = {name for name, _ in experiments} - {"margin"}
        if env is not None and env["corner"] not in RANDOM_CORNERS:
            chosen.discard("random")
            note(f"random: not run at {env['corner']}, since random_jitter is judged at "
                 f"{', '.join(sorted(RANDOM_CORNERS))} only")

    def attempt(name, experiment):
        begun = time.monotonic()
        try:
            experiment()
        except Exception as error:  # every failure of one experiment is reported, the rest still run
            failures.append(name)
            note(f"FAILED {name}: {type(error).__name__}: {error}")
        note(f"{name}: {time.monotonic() - begun:.1f} seconds")

    # The random-jitter estimate runs its ngspice decks beside the model runs, which need
    # nothing of it.
    selected = [(name, experiment) for name, experiment in experiments if name in chosen]
    with ThreadPoolExecutor(max_workers=1) as pool:
        beside = [pool.submit(attempt, name, experiment) for name, experiment in selected if name == "random"]
        for name, experiment in selected:
            if name != "random":
                attempt(name, experiment)
        for future in beside:
            future.result()

    ended = os.times()
    cpu = (ended.user - started.user) + (ended.children_user - started.children_user) + \
          (ended.system - started.system) + (ended.children_system - started.children_system)
    note(f"{bench.runs} model runs, {cpu:.1f} CPU-seconds in all, fit and build included")
    if failures:
        note(f"failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
