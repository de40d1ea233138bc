"""Known-answer tests of measure/mismatch.py.

The case tests/cases/mismatch/ is the project's own: a configuration with two corners and
sample rows, and records of three runs set by hand in signoff's printed form: gm at tt (the
sample row met, worst sample 7), slew at sf_cold (both sample rows missed, with the count of
samples outside), gm at sf_cold (three samples failed in ngspice).
"""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "measure"))

import mismatch  # noqa: E402


def run_main(tmp_path, runs="gm.tt,slew.sf_cold,gm.sf_cold", records=None):
    out = tmp_path / "mismatch.md"
    rc = mismatch.main(["--config", str(CASE / "config.toml"), "--root", str(CASE),
                        "--records", str(records or CASE / "records"), "--runs", runs,
                        "--made-by", "make mismatch", "--out", str(out)])
    return rc, out


def test_document_known_answer(tmp_path):
    rc, out = run_main(tmp_path)
    assert rc == 1                                   # gm.sf_cold failed
    text = out.read_text()
    top = text.split("## Worst sample")[0]
    assert "**2 binding rows missed:**" in top
    assert "- slew.sf_cold: row latch_recovery_mismatch, missed on the schematic: 10.41 % " \
           "(at most 10) at sf_cold sample 3; 10 values from 9.52 to 10.41, 2 outside" in top
    assert "row branch_min_mismatch, missed on the schematic: 23.61 % (at least 25) at sf_cold sample 9" in top
    assert "gm_flat_mid" not in top                  # a stretch row is no binding miss
    assert "**1 run failed**" in top and "- gm.sf_cold: " in top and "timestep too small" in top
    assert "| gm.tt | tt | gm_ratio_mismatch | 1.4091 | tt sample 7 | at most 1.6 | " \
           "10 values, 1.2725 to 1.4091 | met on the schematic |" in text
    assert "| slew.sf_cold | sf_cold | latch_recovery_mismatch | 10.41 % | sf_cold sample 3 | " \
           "at most 10 | 10 values, 9.52 to 10.41, 2 outside | missed on the schematic |" in text
    assert "| slew.sf_cold | sf_cold | branch_min_mismatch | 23.61 % | sf_cold sample 9 | " \
           "at least 25 | 10 values, 23.61 to 26.3, 4 outside | missed on the schematic |" in text
    assert "| gm.sf_cold | sf_cold | | | | | | run failed |" in text
    assert "### gm.tt: bench gm at tt (tt, 1.8 V, 27 C, passives typical)" in text
    assert "- figures over the samples (least..greatest): itail_max_ratio=3.7658..3.8759(sigma 0.0366)" in text
    assert "`signoff sim -j 2 --out build/mismatch/runs/gm.tt signoff/salvo.toml gm --corner tt " \
           "--samples 10`: exit 0, 52 s, finished 2026-12-25T02:00:52Z" in text


def test_all_met_exit_zero(tmp_path):
    rc, out = run_main(tmp_path, runs="gm.tt")
    assert rc == 0
    text = out.read_text()
    assert "No binding row missed" in text and "Every run ended and gave its sample rows." in text


def test_run_without_sample_rows_fails(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(CASE / "records", records)
    lines = (records / "gm.tt.out").read_text().splitlines()
    (records / "gm.tt.out").write_text("\n".join(l for l in lines if "gm_ratio_mismatch" not in l) + "\n")
    rc, out = run_main(tmp_path, runs="gm.tt", records=records)
    assert rc == 1 and "no row with samples was printed" in out.read_text()


def test_garbled_or_missing_record_writes_nothing(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(CASE / "records", records)
    text = (records / "gm.tt.out").read_text()
    (records / "gm.tt.out").write_text(text.replace("10 values from 1.2725 to 1.4091",
                                                    "10 values from 1.2725 to 1.3"))
    rc, out = run_main(tmp_path, runs="gm.tt", records=records)
    assert rc == 1 and not out.exists()
    (records / "gm.tt.out").write_text(text + "Segmentation fault\n")
    assert run_main(tmp_path, runs="gm.tt", records=records) == (1, out) and not out.exists()
    (records / "gm.tt.out").unlink()
    assert run_main(tmp_path, runs="gm.tt", records=records)[0] == 1 and not out.exists()


def test_unknown_corner_fails(tmp_path):
    rc, out = run_main(tmp_path, runs="gm.nokit_corner")
    assert rc == 1 and not out.exists()
