"""Model bench and the model's own runs"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import plots  # noqa: E402
import predict  # noqa: E402


def test_drawn_paths_are_flattened():
    print("naming nets inside the drawn column")
    text = ".ic v(xcol0.xb3.q)={vdd} v(xcol.xsa.lq)=0 v(xcol1.rbl)=1 v(xsenseload.ref)=1"
    assert model.drawn_paths(text) == (
        ".ic v(xcol0.xb3_q)={vdd} v(xcol.xsa_lq)=0 v(xcol1.rbl)=1 v(xsenseload.ref)=1")


def test_figures_are_read():
    print("reading name = number lines")
    assert model.figures("a = 1.5\nnote: x = y z\nb = -2e-3\n") == {"a": 1.5, "b": -2e-3}


def test_garbled_figure_fails():
    print("feeding a figure that is no number")
    with pytest.raises(model.BenchError):
        model.figures("t_sae_ns = nan(ind)x\n")


def test_missing_block_figure_fails():
    print("feeding a column log without its slope")
    with pytest.raises(model.BenchError, match="slope_v_per_ns"):
        model.column_figures("t_indelay_ns = 1\nt_hold_ns = 0.1\n")


def test_amplifier_fit_recovers_its_line():
    print("fitting t0 and tau to six decisions made from a known line")
    vdd, t0, tau, kick_one, kick_zero = 1.2, 0.5, 0.05, -20.0, 15.0
    cases = []
    for pre in (100.0, 200.0, 400.0, -100.0, -200.0, -400.0):
        kick = kick_one if pre > 0 else kick_zero
        effective = abs(pre + kick) * 1e-3
        cases.append((pre, kick, t0 + tau * np.log(vdd / 2 / effective), 0.3 if pre > 0 else 0.4))
    found, worst = model.amplifier_fit(cases, vdd)
    assert found["t0_ns"] == pytest.approx(t0)
    assert found["tau_ns"] == pytest.approx(tau)
    assert found["t_rise_ns"] == pytest.approx(0.3)
    assert found["t_fall_ns"] == pytest.approx(0.4)
    assert worst < 1e-9


def test_amplifier_cases_must_be_six():
    print("feeding an amplifier log with one case missing")
    log = "\n".join("amplifier_case 100 -20 0.6 0.3" for _ in range(5))
    with pytest.raises(model.BenchError, match="5 cases"):
        model.amplifier_cases(log)


def test_unknown_q_counts_every_bit():
    print("counting wrong bits of a read")
    assert model.wrong_bits("5555", 0x5555) == 0
    assert model.wrong_bits("5554", 0x5555) == 1
    assert model.wrong_bits("xxxx", 0x5555) == 16


def test_march_c_minus_reads_what_it_wrote():
    print("running March C- on an ideal array")
    array = {}
    reads = 0
    for operation, word, data, expected in predict.march_c_minus(16, 0x5555):
        if operation == "write":
            array[word] = data
        elif operation == "read":
            reads += 1
            assert array[word] == expected
    assert reads == 5 * 16


def test_run_folder_names_are_parsed():
    print("reading corners and settings from run folder names")
    assert plots.where("tt_temp_-40.0_vdd_1.0") == ("tt", {"temp": -40.0, "vdd": 1.0})
    assert plots.where("ss_cold_temp_125.0") == ("ss_cold", {"temp": 125.0})
    assert plots.where("ff_hot_vdd_1.32_sample_7") == ("ff_hot", {"vdd": 1.32, "sample": 7.0})
    with pytest.raises(plots.PlotError):
        plots.where("nokit_vdd_1.0")
