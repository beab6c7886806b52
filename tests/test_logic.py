from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).resolve().parent / "cases" / "logic"
LOGIC_COUNTS = ("checked_cycles", "known_checks")


def case(name):
    return (CASES / name).read_text()


def test_reads_a_passing_logic_bench():
    figures = logic.judge(case("logic_pass.log"), 0, "failures", LOGIC_COUNTS)
    assert figures == {"checked_cycles": 13299, "known_checks": 816, "failures": 0}


def test_reads_the_failures_of_the_planted_fault():
    figures = logic.judge(case("logic_fault.log"), 1, "failures", LOGIC_COUNTS)
    assert figures["failures"] == 1807
    assert figures["checked_cycles"] == 13299


def test_reads_a_passing_reset_bench():
    figures = logic.judge(case("reset_pass.log"), 0, "unknown_outputs", ("reset_checks",))
    assert figures == {"reset_checks": 64000, "unknown_outputs": 0}


def test_similar_names_are_not_read():
    text = "failures_shown = 20\n" + case("logic_pass.log")
    assert logic.read_count(text, "failures") == 0


@pytest.mark.parametrize("edit", [
    lambda text: text.split("failures =")[0],                       # stopped before its summary
    lambda text: text.replace("failures = 0", "failures = O"),
    lambda text: text.replace("failures = 0", "failures = -3"),
    lambda text: text.replace("failures = 0", "failures = 2.5"),
    lambda text: text.replace("failures = 0", "failures ="),
    lambda text: text + "failures = 0\n",                            # doubled
    lambda text: text.replace("checked_cycles = 13299", "checked_cycles = 0"),
    lambda text: text.replace("known_checks = 816\n", ""),
    lambda text: "",
])
def test_missing_or_garbled_summary_fails(edit):
    with pytest.raises(ValueError):
        logic.judge(edit(case("logic_pass.log")), 0, "failures", LOGIC_COUNTS)


def test_status_must_agree_with_the_figure():
    with pytest.raises(ValueError):
        logic.judge(case("logic_pass.log"), 1, "failures", LOGIC_COUNTS)
    with pytest.raises(ValueError):
        logic.judge(case("logic_fault.log"), 0, "failures", LOGIC_COUNTS)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic.py"]) == 1


def test_missing_simulator_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["logic.py", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out


def test_failed_compile_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert logic.main(["logic.py", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out
