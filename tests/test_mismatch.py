import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch  # noqa: E402

LIMITS = """
[[spec]]
name = "other"
figure = "steps.step_db"
min = 0
max = 1

[[spec]]
name = "gain_step_mismatch"
figure = "steps.step_db"
min = 5.2
max = 6.8
samples = 20
"""


def write(tmp_path, rows, limits=LIMITS):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    limits_path = tmp_path / "limits.toml"
    limits_path.write_text(limits)
    return str(values), str(limits_path)


def run(tmp_path, capsys, rows, *extra, limits=LIMITS):
    values, limits_path = write(tmp_path, rows, limits)
    code = mismatch.main([values, limits_path, "gain_step_mismatch", *extra])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value.split()[0] if value else ""
    return code, figures, out.err


def test_known_spread_and_yield(tmp_path, capsys):
    rows = ["gain_step,tt,6.0,dB,x",
            "gain_step_mismatch,tt sample 1,5.0,dB,x", "gain_step_mismatch,tt sample 1,6.0,dB,x",
            "gain_step_mismatch,tt sample 2,6.0,dB,x", "gain_step_mismatch,tt sample 2,7.0,dB,x",
            "gain_step_mismatch,tt sample 3,6.0,dB,x", "gain_step_mismatch,tt sample 3,6.0,dB,x",
            "gain_step_mismatch,tt sample 4,6.0,dB,x", "gain_step_mismatch,tt sample 4,6.0,dB,x"]
    code, figures, _ = run(tmp_path, capsys, rows)
    assert code == 0
    assert figures["samples"] == "4"
    assert figures["values"] == "8"
    assert float(figures["mean"]) == pytest.approx(6.0)
    # sample standard deviation of 5, 6, 7 and five sixes: sqrt(2/7)
    assert float(figures["sigma"]) == pytest.approx((2 / 7) ** 0.5, abs=1e-4)
    assert float(figures["least"]) == 5.0
    assert float(figures["greatest"]) == 7.0
    assert float(figures["yield_pct"]) == pytest.approx(50.0)
    assert figures["failing samples"] == "1"


def test_extremes_in_either_order(tmp_path, capsys):
    for order in (("5.3", "6.7"), ("6.7", "5.3")):
        rows = [f"gain_step_mismatch,tt sample 1,{order[0]},dB,x",
                f"gain_step_mismatch,tt sample 2,{order[1]},dB,x"]
        code, figures, _ = run(tmp_path, capsys, rows)
        assert code == 0
        assert figures["least"] == "5.3000"
        assert figures["greatest"] == "6.7000"
        assert float(figures["yield_pct"]) == 100.0


def test_band_counts_against_its_own_edges(tmp_path, capsys):
    rows = ["gain_step_mismatch,tt sample 1,5.5,dB,x", "gain_step_mismatch,tt sample 2,6.0,dB,x",
            "gain_step_mismatch,tt sample 3,6.5,dB,x", "gain_step_mismatch,tt sample 4,6.1,dB,x"]
    code, figures, _ = run(tmp_path, capsys, rows, "--band", "5.6", "6.4")
    assert code == 0
    assert float(figures["yield_pct"]) == 100.0
    assert float(figures["band_yield_pct"]) == 50.0
    assert figures["outside the band"] == "1"


def test_garbled_value_fails(tmp_path, capsys):
    rows = ["gain_step_mismatch,tt sample 1,5.9,dB,x", "gain_step_mismatch,tt sample 2,nonsense,dB,x"]
    code, _, err = run(tmp_path, capsys, rows)
    assert code == 1
    assert "not a number" in err


def test_value_without_a_sample_fails(tmp_path, capsys):
    rows = ["gain_step_mismatch,tt,5.9,dB,x", "gain_step_mismatch,tt sample 2,6.0,dB,x"]
    code, _, err = run(tmp_path, capsys, rows)
    assert code == 1
    assert "names no sample" in err


def test_missing_row_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, ["gain_step,tt,6.0,dB,x"])
    assert code == 1
    assert "no values" in err


def test_row_without_limits_fails(tmp_path, capsys):
    rows = ["gain_step_mismatch,tt sample 1,5.9,dB,x", "gain_step_mismatch,tt sample 2,6.0,dB,x"]
    code, _, err = run(tmp_path, capsys, rows, limits="[[spec]]\nname = \"other\"\n")
    assert code == 1
    assert "no row" in err


def test_missing_file_fails(tmp_path, capsys):
    _, limits_path = write(tmp_path, [])
    code = mismatch.main([str(tmp_path / "absent.csv"), limits_path, "gain_step_mismatch"])
    assert code == 1
    assert "absent.csv" in capsys.readouterr().err


def test_missing_samples_fail(tmp_path, capsys):
    rows = ["gain_step_mismatch,tt sample 1,5.9,dB,x", "gain_step_mismatch,tt sample 3,6.0,dB,x"]
    code, _, err = run(tmp_path, capsys, rows, "--expect", "3")
    assert code == 1
    assert "2 samples" in err
    code, figures, _ = run(tmp_path, capsys, rows, "--expect", "2")
    assert code == 0
    assert figures["samples"] == "2"
