import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/records"
sys.path.insert(0, str(ROOT / "tools"))

import model_records  # noqa: E402

IDEAL = {"STEP_MV": 1.25, "STEP_TC": 0.0, "TEMP_REF_C": 27.0, "TRIM_STEP_RATIO": 1.0, "HALF_STEPS": 0.5}


def test_sigma_of_known_samples():
    sigma, count = model_records.sample_sigma(CASES)
    assert count == 10
    assert sigma == pytest.approx(math.sqrt(10 / 9), rel=1e-6)


def test_too_few_samples_and_garbled_parameters_fail(tmp_path):
    with pytest.raises(model_records.RecordError, match="fewer than 10"):
        model_records.sample_sigma(tmp_path)
    with pytest.raises(model_records.RecordError, match="garbled"):
        model_records.read_parameters(CASES / "parameters_garbled.txt")
    with pytest.raises(model_records.RecordError, match="missing"):
        model_records.read_parameters(tmp_path / "parameters.txt")


def test_rounding_search_leaves_half_a_step(tmp_path):
    figures = model_records.run_records(tmp_path, IDEAL, 0.0, "span")
    assert figures["searches"] == 801
    # inside the +/-19.4 mV span the residual rounds to half a step; beyond it the end codes leave more
    rows = [line.split(",") for line in (tmp_path / "span.csv").read_text().splitlines()[1:]]
    inner = [abs(float(r[2])) for r in rows if abs(float(r[0])) < 19.0]
    assert max(inner) == pytest.approx(0.625, abs=0.01)


def test_truncating_search_leaves_a_whole_step(tmp_path):
    truncating = dict(IDEAL, HALF_STEPS=0.0)
    model_records.run_records(tmp_path, truncating, 0.0, "span")
    rows = [line.split(",") for line in (tmp_path / "span.csv").read_text().splitlines()[1:]]
    inner = [abs(float(r[2])) for r in rows if abs(float(r[0])) < 19.0]
    assert max(inner) == pytest.approx(1.25, abs=0.06)
