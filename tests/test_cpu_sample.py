import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import cpu_sample  # noqa: E402

TICKS = cpu_sample.TICKS


def stat_line(name, user, system, start):
    # pid (comm) state, then fields 4 to 22 of proc(5): utime is 14, stime 15, starttime 22
    fields = ["S"] + ["0"] * 10 + [str(user), str(system)] + ["0"] * 6 + [str(start)] + ["0"] * 5
    return f"4242 ({name}) " + " ".join(fields)


def test_stat_reads_user_plus_system():
    start, cpu = cpu_sample.stat_cpu(stat_line("ngspice", 30 * TICKS, 2 * TICKS, 777))
    assert start == 777
    assert cpu == pytest.approx(32.0)


def test_stat_keeps_user_and_system_apart_from_start():
    # a swapped field would read 777 or 3 seconds
    _, cpu = cpu_sample.stat_cpu(stat_line("a) b (c", TICKS, 2 * TICKS, 777 * TICKS))
    assert cpu == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", "4242 (ngspice S 0 0", "4242 (x) S " + " ".join(["x"] * 25)])
def test_garbled_stat_fails(text):
    with pytest.raises(cpu_sample.SampleError):
        cpu_sample.stat_cpu(text)


def test_run_folder_prefers_signoff_dir():
    environ = b"HOME=/root\0SIGNOFF_DIR=/c/build/signoff/s/spec/loop/tt\0"
    assert cpu_sample.run_folder(environ, "/c", "/c/build/signoff/s") == "spec/loop/tt"
    assert cpu_sample.run_folder(b"", "/c/build/signoff/s/spec/tdc/ss", "/c/build/signoff/s") == "spec/tdc/ss"
    assert cpu_sample.run_folder(b"", "/elsewhere", "/c/build/signoff/s") is None
    assert cpu_sample.run_folder(b"", "/c/build/signoff/s2/spec", "/c/build/signoff/s") is None


def test_totals_add_the_processes_of_a_run():
    seen = {(1, 10): ("spec/loop/tt", 100.0), (2, 11): ("spec/loop/tt/model", 20.0),
            (3, 12): ("spec/tdc/ss_temp_105.0_wire_2.0", 5.0)}
    runs = cpu_sample.totals(seen)
    assert runs == {"spec/loop/tt": 120.0, "spec/tdc/ss_temp_105.0_wire_2.0": 5.0}
