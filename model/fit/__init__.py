"""Block parameters of the real-number model, fitted from short transistor runs at one corner."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

from .path import fit_path  # noqa: E402
from .reference import PSRR_MHZ, fit_ends, fit_ref  # noqa: E402
from .regulator import CHECK_LIMIT_DB, fit_ldo, fit_ripple_check, fit_slew  # noqa: E402
from .restart import fit_restart  # noqa: E402
from .ring import fit_ring, four_ghz_point, ring_load, vreg_grid  # noqa: E402
from .spice import FitError, run_deck_folder  # noqa: E402
from .tdc import fit_tdc  # noqa: E402

__all__ = ["FitError", "fit", "printed"]

# decks of one fit that run at once, each on one thread
FIT_WORKERS = 4


def fit(env, cpu=None):
    """Every block parameter of the model at env's corner, fitted in env's own run folder."""
    cpu = {} if cpu is None else cpu
    params = {"corner": env["corner"], "vdd_v": env["vdd"], "temp_c": env["temp"]}
    run_deck_folder(env)

    # Up to FIT_WORKERS decks at a time: the TDC and the divider's restarts beside the ring,
    # then every deck that needs the ring's 4 GHz point at once. Each deck has its own files.
    with ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
        tdc = pool.submit(fit_tdc, env, cpu)
        restart = pool.submit(fit_restart, env, cpu)
        ends = fit_ends(env, cpu)
        grid = vreg_grid(ends)
        table, current = fit_ring(env, cpu, grid)
        band, vreg = four_ghz_point(grid, table)
        path = pool.submit(fit_path, env, cpu, band, vreg)

        load = ring_load(grid, current[band])
        lsb = (ends["dac_vrefh_v"] - ends["dac_vrefl_v"]) / 256
        code = min(255, max(0, round((vreg - ends["dac_vrefl_v"]) / lsb)))
        reference = pool.submit(fit_ref, env, cpu, code, load)
        regulator = pool.submit(fit_ldo, env, cpu, vreg, load)
        slew = pool.submit(fit_slew, env, cpu, band, vreg, lsb)
        checked = fit_ripple_check(env, cpu, band, vreg)
        fitted_path, fitted_tdc = path.result(), tdc.result()
        reference, regulator, slew, restart = reference.result(), regulator.result(), slew.result(), \
            restart.result()

    params["dco_vreg_v"] = grid
    params["dco_f_ghz"] = [[hz / 1e9 for hz in row] for row in table]
    params.update(ends)
    params.update(fitted_path)
    params.update(reference)
    params.update({key: regulator[key] for key in ("ldo_bw_mhz", "ldo_psrr_db", "ldo_dropout_v")})
    params["psrr_mhz"] = list(PSRR_MHZ)
    params.update({key: slew[key] for key in ("ldo_offset_v", "ldo_slew_v_per_ns")})
    params.update(fitted_tdc)
    params.update(restart)

    # the averaged ring load and the ring itself must agree on the regulator's operating point
    averaged = regulator["ldo_vreg_dc_v"] - vreg
    if abs(averaged - slew["ldo_offset_v"]) > 3e-3:
        raise FitError(f"regulator offset {1e3 * averaged:.2f} mV with the ring's averaged load against "
                       f"{1e3 * slew['ldo_offset_v']:.2f} mV with the ring itself")
    if abs(checked - params["ldo_psrr_db"][PSRR_MHZ.index(200)]) > CHECK_LIMIT_DB:
        raise FitError(f"regulator rejection at 200 MHz {params['ldo_psrr_db'][-1]:.1f} dB with the ring's "
                       f"averaged load against {checked:.1f} dB with the ring itself")
    cpu["operating_point"] = {"band": band, "vreg_v": vreg, "code": code, "ripple_check_db": checked,
                              "slew_down_v_per_ns": slew["slew_down_v_per_ns"],
                              "slew_up_v_per_ns": slew["slew_up_v_per_ns"],
                              "averaged_load_offset_v": averaged}
    parts = {part: seconds for part, seconds in cpu.items() if isinstance(seconds, float)}
    print("fit: " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in parts.items()) +
          f", {sum(parts.values()):.1f} CPU-seconds in all", flush=True)

    # the run folder's own copy, for make model-params
    result = {key: plain(value) for key, value in params.items()}
    (env["dir"] / "fit.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def plain(value):
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def printed(params):
    lines = []
    for key, value in params.items():
        if key == "dco_f_ghz":
            for band, row in enumerate(value):
                lines += [f"fit_dco_f_ghz_b{band}_{k} = {hz:.5g}" for k, hz in enumerate(row)]
        elif key in ("ldo_psrr_db", "vref_psrr_db"):
            lines += [f"fit_{key}_{mhz}mhz = {db:.4g}" for mhz, db in zip(PSRR_MHZ, value)]
        elif key == "div_restarts":
            for k, (lead, edge) in enumerate(zip(value["lead_ps"], value["edge"])):
                lines += [f"fit_div_restart_lead_ps_{k} = {lead:.2f}", f"fit_div_restart_edge_{k} = {edge}"]
        elif isinstance(value, list):
            lines += [f"fit_{key}_{k} = {item:.6g}" for k, item in enumerate(value)]
        elif isinstance(value, str):
            continue
        else:
            lines.append(f"fit_{key} = {value:.6g}")
    return lines
