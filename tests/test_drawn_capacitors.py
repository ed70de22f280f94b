import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from mim_coupling import correct  # noqa: E402

# The kit model's area term, without the fringe it adds, so the share below is an upper bound.
MIM_F_PER_UM2 = 2e-15


def summary_of(cell):
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        pytest.fail(f"no {extracted}; run make layout")
    return {nets: figures for (_, nets), figures in correct(extracted.read_text())[1].items()}


# DRAWN MIMS AGAINST THE KIT MODEL
# What remains between a MIM's plates after the correction is strap and edge coupling, which must stay a
# small part of the capacitor; Magic's own figure is not.
@pytest.mark.parametrize("cell, nets, least_pct, most_pct", [
    ("ctia", ("ctia_out", "int"), 0.2, 1.0),
    ("cds_cap", ("a", "b"), 0.2, 1.0),
    ("cds_cap", ("a", "vss"), 0.0, 1.0),
])
def test_corrected_plate_coupling_is_a_small_share_of_the_mim(cell, nets, least_pct, most_pct):
    before, removed, area = summary_of(cell)[nets]
    share_pct = (before - removed) / (MIM_F_PER_UM2 * area) * 100
    assert least_pct <= share_pct <= most_pct

