"""The model divider's restarts against the transistor divider's, from the same CK, REF and SYNC edges."""

import os
import subprocess
from pathlib import Path

import numpy as np

from model.run import MODEL_DIR, ModelError, write_params

CK, REF, SYNC, FINAL = 0, 1, 2, 3
# Half the smallest TDC step over the corners (8.3 ps at ff), so the model's first phase
# error after a restart reads within a code of the transistor divider's.
TOLERANCE_PS = 4.0
SOURCES = ["sadring_model_delay.sv", "sadring_model_div.sv", "sadring_div_check.sv"]


def stimulus(record):
    """Edges of CK, REF and SYNC at the divider's pins as (ps, signal, level), then the final line."""
    stop = max(end for _, end in record["window_ps"])
    edges = []
    for signal, first, period in ((CK, record["ck_first_ps"], record["ck_period_ps"]),
                                  (REF, record["ref_first_ps"], record["ref_period_ps"])):
        if not period > 0:
            raise ModelError(f"period of {period} ps in the restart record")
        for rise in np.arange(first, stop, period):
            edges += [(float(rise), signal, 1), (float(rise) + period / 2, signal, 0)]
    for rise, fall in record["sync_ps"]:
        edges += [(rise, SYNC, 1), (fall, SYNC, 0)]
    edges = sorted(edge for edge in edges if edge[0] < stop)
    return edges + [(stop, FINAL, 0)]


def write_stimulus(record, path):
    Path(path).write_text("".join(f"{at:.4f} {signal} {level}\n" for at, signal, level in stimulus(record)))
    return Path(path)


def cpu_run(command, cwd, log_path):
    """Runs command to its end; returns (exit code, CPU seconds of the child)."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
        # the child's own usage, since the bench runs other work beside it
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def build(params, folder):
    """The testbench of the model divider with these parameters; returns (binary, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(params, folder / "sadring_params.svh", source="the model bench's fit")
    binary = folder / "obj_dir" / "sadring_div_check"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
               "-Wno-ZERODLY", "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-REALCVT",
               "--top-module", "sadring_div_check", f"+incdir+{folder}", f"+incdir+{MODEL_DIR}",
               "--Mdir", str(folder / "obj_dir"), "-o", "sadring_div_check"] + \
              [str(MODEL_DIR / name) for name in SOURCES]
    code, seconds = cpu_run(command, folder, folder / "build.log")
    if code != 0 or not binary.is_file():
        raise ModelError(f"Verilator build of the divider check failed, see {folder / 'build.log'}")
    return binary, seconds


def parse_rises(text):
    """FB rise times (ps) from the testbench's output, which must reach its final line."""
    rises, ended = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        # Verilator's own report of the $finish
        if not fields or line.startswith("- "):
            continue
        if fields[0] == "fb" and len(fields) == 2 and not ended:
            try:
                rises.append(float(fields[1]))
            except ValueError:
                raise ModelError(f"line {number} of the divider check: {line.strip()!r}") from None
        elif fields[0] == "end" and len(fields) == 2:
            ended = True
        else:
            raise ModelError(f"line {number} of the divider check: {line.strip()!r}")
    if not ended:
        raise ModelError("the divider check did not reach the end of its stimulus")
    return rises


def run(binary, record, folder):
    """FB rises of the model divider under the record's edges; returns (rises in ps, CPU seconds)."""
    folder = Path(folder)
    path = write_stimulus(record, folder / "stimulus.txt")
    log = folder / "run.log"
    code, seconds = cpu_run([str(binary), f"+stimulus={path}", f"+ratio={record['ratio']}"], folder, log)
    text = log.read_text(errors="replace")
    if code != 0:
        raise ModelError(f"the divider check exited {code}: {text[-400:]}")
    return parse_rises(text), seconds


def edges_after(ck_rises, ref, rises):
    """For each FB rise, the CK edge after ref that launched it (1 for the first)."""
    return [int(np.sum((ck_rises > ref) & (ck_rises < rise))) for rise in rises]


def compare(record, model_rises, tolerance_ps=TOLERANCE_PS):
    """Per restart: the FB rises of both dividers in its window, by CK edge and time."""
    columns = ["window_ps", "ref_ps", "lead_ps", "fb_ps"]
    if len({len(record[key]) for key in columns}) != 1 or not record["fb_ps"]:
        raise ModelError("the restart record's lists differ in length or are empty")
    stop = max(end for _, end in record["window_ps"])
    ck_rises = np.arange(record["ck_first_ps"], stop, record["ck_period_ps"])
    model_rises = np.asarray(model_rises, dtype=float)
    rows = []
    for (start, end), ref, lead, transistor in zip(record["window_ps"], record["ref_ps"], record["lead_ps"],
                                                  record["fb_ps"]):
        model = [float(rise) for rise in model_rises[(model_rises >= start) & (model_rises < end)]]
        transistor_edges = edges_after(ck_rises, ref, transistor)
        model_edges = edges_after(ck_rises, ref, model)
        same = len(model) == len(transistor) and model_edges == transistor_edges
        worst = max((abs(m - t) for m, t in zip(model, transistor)), default=0.0) if same else None
        rows.append({"ref_ps": ref, "lead_ps": lead,
                     "transistor": list(zip(transistor_edges, transistor)), "model": list(zip(model_edges, model)),
                     "worst_ps": worst, "mismatch": not same or worst > tolerance_ps})
    return rows
