import importlib.util
from pathlib import Path

import pytest

from measure.spicedata import MeasureError

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("records", ROOT / "model" / "records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

LOG = """ring_ratio_0 = 1.2597
ring_freq_ghz_0 = 65.5533
ring_ratio_8 = 0.00031
ring_freq_ghz_8 = 65.5
ring_ratio = 1.2597
"""
DOC = """Model records
=============

Input compression of the model
------------------------------

table
{kick}
Failures
--------

None in this run.
"""


def test_kick_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(LOG)
    assert records.kick_figures(log) == {"ring_ratio_0": 1.2597, "ring_freq_ghz_0": 65.5533,
                                         "ring_ratio_8": 0.00031, "ring_freq_ghz_8": 65.5}

    log.write_text(LOG.replace("ring_ratio_8 = 0.00031\n", ""))
    with pytest.raises(MeasureError, match="no ring_ratio_8"):
        records.kick_figures(log)
    log.write_text(LOG.replace("0.00031", "0.0oo31"))
    with pytest.raises(ValueError):
        records.kick_figures(log)
    with pytest.raises(MeasureError, match="missing"):
        records.kick_figures(tmp_path / "none.log")


def test_splice_places_and_replaces_the_section():
    section = [records.KICK_TITLE, "-" * len(records.KICK_TITLE), "", "new table", ""]
    placed = records.splice(DOC.format(kick=""), section)
    assert placed == DOC.format(kick="\n" + "\n".join(section))
    assert records.splice(placed, section) == placed

    older = records.splice(DOC.format(kick=""), section[:3] + ["old table", "- tt: a failure", ""])
    assert records.splice(older, section) == placed

    with pytest.raises(MeasureError, match="no Failures section"):
        records.splice("Model records\n=============\n", section)
