"""The committed save list of the benches equals what its generator writes."""

from pathlib import Path

from meas import savelist


def test_save_list_is_current():
    committed = Path(savelist.ROOT, "benches", "common", "save_x1.inc").read_text()
    assert committed == savelist.text(), \
        "benches/common/save_x1.inc is stale: run python3 -m meas.savelist > it"
