"""Offset spread and read margin against four sigma"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import plots  # noqa: E402


def write_run(folder, bench, name, text):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def tree(folder, offsets, signals, corner="ff_hot_vdd_1.0"):
    for sample, value in enumerate(offsets, start=1):
        write_run(folder, "offset", f"{corner}_sample_{sample}", f"offset_signed_mv = {value}\noffset_mv = {abs(value)}\n")
    for sample, value in enumerate(signals, start=1):
        write_run(folder, "readsignal", f"{corner}_sample_{sample}", f"signal_mv = {value}\n")
    write_run(folder, "offset", f"{corner}", "offset_signed_mv = 99\n")


def test_known_spread(tmp_path):
    print("four offset samples of mean 1 mV and sigma 2 mV")
    tree(tmp_path, [3.0, -1.0, 3.0, -1.0], [150.0, 120.0, 140.0, 160.0])
    [row] = mismatch.spread(tmp_path)
    corner, vdd, temp, count, mean, sigma, weakest, margin = row
    assert (corner, vdd, temp, count) == ("ff_hot", 1.0, 125.0, 4)
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.0 * (4 / 3) ** 0.5)
    assert weakest == pytest.approx(120.0)
    assert margin == pytest.approx(120.0 - 1.0 - 4 * sigma)


@pytest.mark.parametrize("offsets", [[-5.0, 1.0, -5.0, 1.0], [1.0, -5.0, 1.0, -5.0]])
def test_negative_mean_counts_its_size(tmp_path, offsets):
    print(f"offsets {offsets}: a negative mean takes margin too")
    tree(tmp_path, offsets, [100.0, 90.0, 95.0, 99.0])
    [row] = mismatch.spread(tmp_path)
    assert row[4] == pytest.approx(-2.0)
    assert row[7] == pytest.approx(90.0 - 2.0 - 4 * row[5])


def test_sample_without_offset_fails(tmp_path):
    print("an offset sample that printed no signed offset")
    tree(tmp_path, [1.0, 2.0], [100.0, 100.0])
    write_run(tmp_path, "offset", "ff_hot_vdd_1.0_sample_3", "Error: the amplifier had not decided\n")
    with pytest.raises(plots.PlotError, match="sample 3"):
        mismatch.spread(tmp_path)


def test_missing_read_signal_fails(tmp_path):
    print("offset samples with no read signal at the same setting")
    tree(tmp_path, [1.0, 2.0], [100.0, 100.0], corner="ff_hot_vdd_1.0")
    write_run(tmp_path, "offset", "sf_hot_sample_1", "offset_signed_mv = 1\n")
    write_run(tmp_path, "offset", "sf_hot_sample_2", "offset_signed_mv = 2\n")
    with pytest.raises(plots.PlotError, match="no read signal"):
        mismatch.spread(tmp_path)


def test_empty_folder_fails(tmp_path):
    print("a folder with no run")
    with pytest.raises(plots.PlotError):
        mismatch.spread(tmp_path)
