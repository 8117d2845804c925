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


def test_splice_keeps_the_other_sections():
    kick = [records.KICK_TITLE, "-" * len(records.KICK_TITLE), "", "kick table", ""]
    stability = [records.STABILITY_TITLE, "-" * len(records.STABILITY_TITLE), "", "stability table", ""]
    both = records.splice(records.splice(DOC.format(kick=""), kick), stability)
    assert both.index("kick table") < both.index("stability table") < both.index("Failures")

    newer = kick[:3] + ["new kick table", ""]
    spliced = records.splice(both, newer)
    assert "kick table\n" not in spliced.replace("new kick table", "")
    assert "stability table" in spliced and "Input compression of the model" in spliced
    assert records.splice(spliced, stability) == spliced


def test_printed_figures_of_a_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("mu_min = 1.0017\nmu_cm_min = 0.98\nnote: mu_min = 9\n")
    assert records.printed(log, ["mu_min", "mu_cm_min"]) == {"mu_min": 1.0017, "mu_cm_min": 0.98}
    with pytest.raises(MeasureError, match="no mu_cm_min_above_10"):
        records.printed(log, ["mu_min", "mu_cm_min_above_10"])
    log.write_text("mu_min = 1.0o17\n")
    with pytest.raises(ValueError):
        records.printed(log, ["mu_min"])


def test_series_configuration(tmp_path, monkeypatch):
    out = ROOT / "build" / "test_records"
    out.mkdir(parents=True, exist_ok=True)
    config = records.series_configuration(out)
    text = config.read_text()
    assert 'include = ["circuit/inductor.sp", "build/test_records/series_form.sp"]' in text
    assert text.replace('include = ["circuit/inductor.sp", "build/test_records/series_form.sp"]', records.SERIES_INCLUDE) \
        == (ROOT / "signoff/onevane.toml").read_text()
    assert (out / "series_form.sp").read_text() == ".param spiral_form = 1\n"

    other = tmp_path / "signoff"
    other.mkdir()
    (other / "onevane.toml").write_text("[spice]\ninclude = []\n")
    monkeypatch.setattr(records, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no single line"):
        records.series_configuration(tmp_path)


SWITCHING = """0 to 8: i1 straight to crossed, i2 straight to crossed, i3 straight to crossed
switch_time_ns = 3.2
switch_time_0_8_ns = 2.5
phase_step_0_8_deg = 180.1
switch_time_8_12_ns = 3.2
switch_time_12_13_ns = 1.9
"""


def test_switching_times(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(SWITCHING)
    times, worst = records.switching_times(log)
    assert times == {"0_8": 2.5, "8_12": 3.2, "12_13": 1.9} and worst == 3.2
    assert list(records.switching_times(log, ["0_8", "8_12", "12_13"])[0]) == ["0_8", "8_12", "12_13"]
    with pytest.raises(MeasureError, match="differ from"):
        records.switching_times(log, ["0_8", "12_13", "8_12"])

    # the worst must be the largest whichever transition holds it
    log.write_text(SWITCHING.replace("switch_time_ns = 3.2", "switch_time_ns = 2.5"))
    with pytest.raises(MeasureError, match="not the worst"):
        records.switching_times(log)
    log.write_text(SWITCHING.replace("8_12_ns = 3.2", "8_12_ns = 1.2").replace("switch_time_ns = 3.2", "switch_time_ns = 2.5"))
    assert records.switching_times(log)[1] == 2.5

    log.write_text(SWITCHING.replace("switch_time_ns = 3.2\n", ""))
    with pytest.raises(MeasureError, match="no switch_time_ns"):
        records.switching_times(log)
    log.write_text(SWITCHING.replace("= 1.9", "= 1.9.0"))
    with pytest.raises(ValueError):
        records.switching_times(log)
    log.write_text("0 to 8: no cell\n")
    with pytest.raises(MeasureError, match="no switch_time"):
        records.switching_times(log)
    with pytest.raises(MeasureError, match="missing"):
        records.switching_times(tmp_path / "none.log")
