import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SAMPLES = Path(__file__).resolve().parents[1] / "benches" / "samples.py"
spec = importlib.util.spec_from_file_location("sopar_samples", SAMPLES)
samples = importlib.util.module_from_spec(spec)
spec.loader.exec_module(samples)


def log(offset_mv=0.25, vbg_v=1.2349, extra="", change=0.06, low=1.2320, high=1.2383):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
             "code = 1.5000000000e+01", "load_ua = 5.93e+00"]
    if offset_mv is not None:
        lines.append(f"offset_mv = {offset_mv:.10e}")
        lines.append(f"offset_cold_mv = {offset_mv - 0.4 * change:.10e}")
        lines.append(f"offset_hot_mv = {offset_mv + 0.6 * change:.10e}")
    if vbg_v is not None:
        lines.append(f"vbg_v = {vbg_v:.10e}")
    lines += [f"vbg_low_v = {low:.10e}", f"vbg_high_v = {high:.10e}"]
    return "\n".join(lines) + "\n" + extra


def offset_run_folder(root, logs, where="tt_vdd_3.0"):
    bench = root / "spec" / "offset"
    bench.mkdir(parents=True)
    for sample, text in logs.items():
        folder = bench / f"{where}_sample_{sample}"
        folder.mkdir()
        if text is not None:
            (folder / "run.log").write_text(text)
    return root


# one sample's log

def test_offset_of_a_good_sample():
    figures, reason = samples.judge_offset(log(-0.4123, change=0.05))
    assert reason is None
    assert figures == {"offset_mv": pytest.approx(-0.4123), "offset_cold_mv": pytest.approx(-0.4323),
                       "offset_hot_mv": pytest.approx(-0.3823)}
    recovered = log(0.3, extra="Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                               "Note: Source stepping completed\n")
    assert samples.judge_offset(recovered)[0]["offset_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("text, reason", [
    (None, "no run log"),
    (log(extra="Warning: source stepping failed\nNote: Transient op started\n"), "not converged"),
    (log(extra="Error: no such vector offset\n"), "not converged"),
    (log(extra="Warning: iteration limit reached\n"), "not converged"),
    (log(offset_mv=None), "no figure offset_mv"),
    (log(vbg_v=None), "no figure vbg_v"),
    (log().replace("offset_mv = 2.5", "offset_mv = x2.5"), "offset_mv garbled"),
    (log(extra="offset_mv = 1.0\n"), "offset_mv garbled or printed twice"),
    (log(offset_mv=1267.0, vbg_v=-0.031), "not in its working state"),
    (log(offset_mv=19.9), "servo near its 20 mV reach"),
    (log(offset_mv=-10.0), "servo near its 20 mV reach"),
    (log(offset_mv=0.5, change=20.0), "offset_hot_mv 12.5 mV, the servo near"),
    (log(vbg_v=1.30), "not in its working state"),
    (log(low=0.02), "vbg_low_v 0.02 V, not in its working state"),
    (log(high=1.31), "vbg_high_v 1.31 V, not in its working state"),
    (log().replace("offset_hot_mv", "offset_warm_mv"), "no figure offset_hot_mv"),
])
def test_a_failed_sample_gives_its_reason(text, reason):
    value, why = samples.judge_offset(text)
    assert value is None
    assert reason in why


# the whole offset run

def test_offset_run_counts_failed_samples(tmp_path):
    run = offset_run_folder(tmp_path, {1: log(0.5), 2: log(extra="Note: Transient op started\n"),
                                       3: log(-0.3), 4: None, 5: log(0.1)})
    offsets, failures = samples.offset_run(run, 5)
    assert {sample: figures["offset_mv"] for sample, figures in offsets.items()} == {1: 0.5, 3: -0.3, 5: 0.1}
    assert sorted(failures) == [2, 4]
    lines = samples.offset_lines(offsets, failures, "tt")
    assert "not converged, no figure or servo at its reach: 2 of 5" in lines
    assert any(line.startswith("  sample 4: no run log") for line in lines)


def test_offset_run_must_hold_every_sample_once(tmp_path):
    with pytest.raises(samples.Failure):
        samples.offset_run(tmp_path, 3)
    run = offset_run_folder(tmp_path / "short", {1: log(), 2: log()})
    with pytest.raises(samples.Failure, match="missing 3"):
        samples.offset_run(run, 3)
    with pytest.raises(samples.Failure, match="also 2"):
        samples.offset_run(run, 1)
    run = offset_run_folder(tmp_path / "twice", {1: log(), 2: log()})
    (run / "spec" / "offset" / "tt_vdd_2.4_sample_2").mkdir()
    with pytest.raises(samples.Failure, match="two runs of sample 2"):
        samples.offset_run(run, 2)


def figures(offsets, changes=None):
    changes = changes or [0.0] * len(offsets)
    return {sample: {"offset_mv": offset, "offset_cold_mv": offset, "offset_hot_mv": offset + change}
            for sample, (offset, change) in enumerate(zip(offsets, changes), start=1)}


def test_offset_statistics_known_answer_and_worst_in_both_orders():
    stats = samples.offset_statistics(figures([0.2, -0.9, 0.5, 0.2]))
    assert stats["mean"] == pytest.approx(0.0)
    assert stats["sigma"] == pytest.approx(math.sqrt((0.04 + 0.81 + 0.25 + 0.04) / 3))
    assert (stats["worst"], stats["worst_sample"]) == (pytest.approx(-0.9), 2)
    stats = samples.offset_statistics(figures([0.9, -0.2, -0.5, -0.2]))
    assert (stats["worst"], stats["worst_sample"]) == (pytest.approx(0.9), 1)
    with pytest.raises(samples.Failure):
        samples.offset_statistics(figures([0.3, 0.4]))


def test_offset_change_over_temperature():
    stats = samples.offset_statistics(figures([1.0, -1.0, 2.0, -2.0], [-0.1, 0.1, -0.2, 0.2]))
    assert stats["change_mean"] == pytest.approx(0.0)
    assert stats["change_sigma"] == pytest.approx(0.1 * math.sqrt(10 / 3))
    assert stats["correlation"] == pytest.approx(-1.0)
    stats = samples.offset_statistics(figures([1.0, -1.0, 2.0, -2.0], [0.25, 0.25, 0.25, 0.25]))
    assert stats["change_mean"] == pytest.approx(0.25)
    assert stats["correlation"] == 0.0


def test_offset_summary_line():
    lines = samples.offset_lines(figures([1.0, -1.0, 2.0, -2.0], [0.01, 0.03, 0.01, 0.03]), {}, "tt")
    assert lines[1].startswith(f"offset sigma {math.sqrt(10 / 3):.3f} mV, mean 0.000 mV, worst 2.000 mV (sample 3)")
    assert lines[2].startswith(f"offset change from -40 to 85 C: sigma {10 * math.sqrt(4 / 3):.1f} uV, mean 20.0 uV")
    assert lines[3] == "not converged, no figure or servo at its reach: 0 of 4"


# the drift run

def values_csv(path, drifts, where="tt temp=27.0 vdd=3.0", extra=()):
    rows = ["row,where,value,unit,netlist", f"drift,{where},7.6,ppm/C,schematic"]
    rows += [f"drift_matching,{where} sample {k},{value},ppm/C,schematic" for k, value in drifts]
    rows += list(extra)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_matching_orders_by_sample_number(tmp_path):
    path = values_csv(tmp_path / "values.csv", [(3, 30.0), (1, 10.0), (2, 20.0)])
    values, where = samples.read_matching(path, 3)
    assert list(values) == [10.0, 20.0, 30.0]
    assert where == "tt temp=27.0 vdd=3.0"


@pytest.mark.parametrize("drifts, extra, count", [
    ([(1, 10.0), (2, 20.0)], (), 3),
    ([(1, 10.0), (2, 20.0), (3, 30.0)], (), 2),
    ([(1, 10.0), (2, "garbled"), (3, 30.0)], (), 3),
    ([(1, 10.0), (2, ""), (3, 30.0)], (), 3),
    ([(1, 10.0), (2, -5.0), (3, 30.0)], (), 3),
    ([(1, 10.0), (2, 20.0), (2, 30.0)], (), 3),
    ([(1, 10.0), (2, 20.0)], ("drift_matching,tt temp=27.0 vdd=2.4 sample 3,30,ppm/C,schematic",), 3),
    ([(1, 10.0), (2, 20.0)], ("drift_matching,tt temp=27.0 vdd=3.0,30,ppm/C,schematic",), 2),
])
def test_read_matching_fails_on_missing_or_garbled_samples(tmp_path, drifts, extra, count):
    path = values_csv(tmp_path / "values.csv", drifts, extra=extra)
    with pytest.raises(samples.Failure):
        samples.read_matching(path, count)


def test_read_matching_needs_the_file(tmp_path):
    with pytest.raises(samples.Failure):
        samples.read_matching(tmp_path / "values.csv", 3)


def test_set_worsts_in_both_orders():
    values = np.arange(1.0, 121.0)
    assert samples.set_worsts(values) == [(1, 50, 50.0, 50), (51, 100, 100.0, 100), (101, 120, 120.0, 120)]
    assert samples.set_worsts(values[::-1]) == [(1, 50, 120.0, 1), (51, 100, 70.0, 51), (101, 120, 20.0, 101)]
    with pytest.raises(samples.Failure):
        samples.set_worsts([])


def test_matching_summary_known_answer():
    values = np.full(100, 20.0)
    values[[4, 60, 70]] = [45.0, 66.0, 82.5]
    values[10] = 58.0
    lines = samples.matching_lines(values, "tt")
    assert "median 20.0 ppm/C" in lines
    assert "over 40 ppm/C: 4" in lines
    assert "over 60 ppm/C: 2" in lines
    assert "worst 82.5 ppm/C, sample 71" in lines
    assert "  sample 61: 66.0 ppm/C" in lines and "  sample 71: 82.5 ppm/C" in lines
    assert "  samples 1 to 50: 58.0 ppm/C, sample 11" in lines
    assert "  samples 51 to 100: 82.5 ppm/C, sample 71" in lines


# command line

def test_matching_command_writes_its_summary(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    values_csv(run / "spec" / "values.csv", [(k, 10.0 + k) for k in range(1, 61)])
    summary = tmp_path / "summary.txt"
    assert samples.main(["matching", str(run), "--samples", "60", "--summary", str(summary)]) == 0
    printed = capsys.readouterr().out
    assert printed == summary.read_text()
    assert "  samples 51 to 60: 70.0 ppm/C, sample 60, 10 samples only" in printed


def test_commands_fail_on_an_unaccounted_run(tmp_path, capsys):
    run = offset_run_folder(tmp_path, {1: log(), 2: log()})
    assert samples.main(["offset", str(run), "--samples", "3"]) == 2
    assert "error" in capsys.readouterr().err
    assert samples.main(["matching", str(run), "--samples", "2"]) == 2
    assert samples.main(["offset", str(run), "--samples", "0"]) == 2
