"""Each noise vector of the macro's .noise belongs to a block, or the bench fails."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from filter_bench import block_of  # noqa: E402
from trim.ngspice_shared import SimulationError  # noqa: E402


@pytest.mark.parametrize("name, block", [
    ("onoise_m.xdut.xa.xgin.xc.xm1.msky130_fd_pr__nfet_01v8", "gin"),
    ("onoise_m.xdut.xb.xb2.m0", "b2"),
    ("onoise_m.xdut.xa.xcm1.xs.m3", "cmfb"),
    ("onoise_r.xdut.xin.xrp.rsky130_fd_pr__res_high_po", "input_rc"),
    ("onoise_m.xdut.xdrv3.xmn.msky130_fd_pr__nfet_01v8", "switch_driver"),
    ("onoise_rsrcp", "bench"),
    ("onoise_radcn", "bench"),
    ("onoise_rcut0", "bench"),
    ("onoise_rcomp2", "bench"),
])
def test_devices_map_to_their_block(name, block):
    assert block_of(name) == block


@pytest.mark.parametrize("name", ["onoise_m.xdut.xq.m1", "onoise_rstray", "onoise_m.xother.m1", "onoise_rcut5"])
def test_a_device_of_no_block_fails(name):
    with pytest.raises(SimulationError):
        block_of(name)
