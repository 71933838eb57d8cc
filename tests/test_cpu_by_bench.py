"""CPU table of sign-off benches."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from cpu_by_bench import RUN, cpu_seconds, table  # noqa: E402


def test_runs_sum_by_bench():
    seen = {1: (("filter", "trim", "tt"), 120.0), 2: (("filter", "trim", "tt_sample_1"), 60.0),
            3: (("filter", "dc", "tt"), 30.0)}
    lines = table(seen).splitlines()
    assert lines[2] == "| filter | trim | 2 | 3.0 |"
    assert lines[3] == "| filter | dc | 1 | 0.5 |"
    assert lines[-1] == "| all | | 3 | 3.5 |"


def test_run_folder_is_read_from_a_path():
    match = RUN.search("/work/x/build/signoff/filter/spec/noise/slow_cold_vicm_0.8")
    assert match.groups() == ("filter", "noise", "slow_cold_vicm_0.8")
    assert RUN.search("/work/x/build/timing/noise") is None


def test_own_process_has_cpu_time():
    assert cpu_seconds(os.getpid()) > 0
