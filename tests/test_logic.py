"""Control logic bench runner."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(case):
    return (CASES / case).read_text()


@pytest.mark.parametrize("case, bench, figure, count", [
    ("logic_passed.log", "logic", "failures", 0),
    ("logic_failed.log", "logic", "failures", 17),
    ("reset_passed.log", "reset", "unknown_outputs", 0),
])
def test_finished_run_gives_its_count(case, bench, figure, count):
    print(f"{case} read as the {bench} bench")
    assert logic.result(read(case), bench, figure) == count


@pytest.mark.parametrize("case, message", [
    ("logic_no_figure.log", "printed no failures"),
    ("logic_unfinished.log", "did not finish"),
    ("logic_garbled.log", "unparsed figure line"),
    ("logic_twice.log", "printed failures 2 times"),
    ("logic_other_figure.log", "unexpected figure line"),
])
def test_bad_output_fails(case, message):
    print(f"{case} must not give a count")
    with pytest.raises(logic.BenchError, match=message):
        logic.result(read(case), "logic", "failures")


def test_reset_output_is_not_a_logic_result():
    print("the reset test's output read as the logic bench")
    with pytest.raises(logic.BenchError):
        logic.result(read("reset_passed.log"), "logic", "failures")


def run_stub(folder, monkeypatch, stub):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setitem(logic.BENCHES, "logic", ("logic_stub", CASES / stub, "failures"))
    return logic.main(["logic"])


def test_runner_passes_a_finished_bench(tmp_path, monkeypatch, capsys):
    print("runner on a stub that finishes with its figure")
    assert run_stub(tmp_path, monkeypatch, "logic_stub_passed.sv") == 0
    assert "failures = 0" in capsys.readouterr().out
    assert (tmp_path / "logic.log").exists()


@pytest.mark.parametrize("stub", ["logic_stub_no_figure.sv", "logic_stub_fatal.sv", "logic_stub_syntax.sv"])
def test_runner_fails_on_a_broken_bench(tmp_path, monkeypatch, capsys, stub):
    print(f"runner on {stub}")
    assert run_stub(tmp_path, monkeypatch, stub) == 1
    assert "failures = " not in capsys.readouterr().out


def test_unknown_bench_is_a_usage_error(capsys):
    print("runner asked for a bench it does not have")
    assert logic.main(["pattern"]) == 2
    assert logic.main(["logic", "seed=3"]) == 2
