from pathlib import Path

import pytest

from benches import flow_readout
from benches.flow_readout import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def corners(slow=None, fast=None):
    return {"slow": slow if slow is not None else case("timing_slow.txt"),
            "fast": fast if fast is not None else case("timing_fast.txt")}


def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def register_block(name, data, clock):
    """Lines of one sampling register as corner_timing.tcl prints them."""
    return (f"arrival data quantizer.{name}$_DFF_P_\n{data}\n"
            f"arrival clock quantizer.{name}$_DFF_P_\n{clock}\n")


def replace_register(text, name, data, clock):
    start = text.index(f"arrival data quantizer.{name}$")
    following = [text.find(marker, start + 1) for marker in ("arrival data", "end\n")]
    stop = min(index for index in following if index > 0)
    return text[:start] + register_block(name, data, clock) + text[stop:]


# KNOWN ANSWERS
def test_reads_the_recorded_run():
    figures, holds = flow_readout.judge(case("route.log"), "", corners())
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.0963)
    assert figures["hold_slack_ns"] == pytest.approx(0.2114)
    # slow: A[1] late at 0.8621 against the clock's early 0.4865
    assert figures["coarse_skew_slow_ns"] == pytest.approx(0.3756)
    # fast: A[1] late at 0.2838 against 0.2045
    assert figures["coarse_skew_fast_ns"] == pytest.approx(0.0793)
    assert figures["coarse_skew_ns"] == pytest.approx(0.3756)
    assert holds


def test_counts_the_last_route_iteration_and_the_antennas():
    log = edit(case("route.log"), "Number of violations = 0.", "Number of violations = 3.")
    log = log + "[INFO ANT-0002] Found 2 net violations.\n"
    figures, _ = flow_readout.judge(log, case("route_drc_three.rpt"), corners())
    assert figures["route_violations"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["violations"] == 5


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(FlowError):
        flow_readout.judge(case("route.log"), case("route_drc_three.rpt"), corners())


# WORST OF TWO, BOTH ORDERS
@pytest.mark.parametrize("slow_setup, fast_setup", [(-0.25, 0.9002), (0.9002, -0.25)])
def test_worst_setup_slack_of_either_corner(slow_setup, fast_setup):
    slow = edit(case("timing_slow.txt"), "worst slack max 0.0963", f"worst slack max {slow_setup}")
    fast = edit(case("timing_fast.txt"), "worst slack max 0.9002", f"worst slack max {fast_setup}")
    figures, _ = flow_readout.judge(case("route.log"), "", corners(slow, fast))
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.05, 0.6), (0.6, 0.05)])
def test_worst_hold_slack_of_either_corner(slow_hold, fast_hold):
    slow = edit(case("timing_slow.txt"), "worst slack min 0.6875", f"worst slack min {slow_hold}")
    fast = edit(case("timing_fast.txt"), "worst slack min 0.2114", f"worst slack min {fast_hold}")
    figures, _ = flow_readout.judge(case("route.log"), "", corners(slow, fast))
    assert figures["hold_slack_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("register", ["sample_a[0]", "sample_b[1]"])
def test_worst_register_is_found_first_or_last(register):
    # a count 0.2 ns later than the recorded worst, on the first or the last register
    launch = "cclk0" if "_a" in register else "cclk4"
    edge = 0.0 if launch == "cclk0" else 1.25
    data = f"({launch} ^) r {edge + 0.8:.4f}:{edge + 0.95:.4f} f {edge + 0.9:.4f}:{edge + 1.0621:.4f}"
    slow = replace_register(case("timing_slow.txt"), register, data, "(clk ^) r 0.4865:0.5377 f ---:---")
    figures, holds = flow_readout.judge(case("route.log"), "", corners(slow))
    assert figures["coarse_skew_slow_ns"] == pytest.approx(0.5756)
    assert holds


def test_count_b_is_measured_from_the_ph4_edge():
    # 0.85 ns after the cclk4 edge at 1.25 ns against a clock at 0.25 ns; without
    # the edge it would read 1.85 ns
    data = "(cclk4 ^) r 1.9500:2.0500 f 2.0000:2.1000"
    slow = replace_register(case("timing_slow.txt"), "sample_b[0]", data, "(clk ^) r 0.2500:0.2600 f ---:---")
    figures, _ = flow_readout.judge(case("route.log"), "", corners(slow))
    assert figures["coarse_skew_slow_ns"] == pytest.approx(0.6)


def test_a_clock_later_than_the_count_is_skew_too():
    # count 0.3 to 0.4 ns, clock 0.9 to 1.0 ns: the clock is 0.7 ns late
    data = "(cclk0 ^) r 0.3000:0.3500 f 0.3200:0.4000"
    slow = replace_register(case("timing_slow.txt"), "sample_a[1]", data, "(clk ^) r 0.9000:1.0000 f ---:---")
    figures, holds = flow_readout.judge(case("route.log"), "", corners(slow))
    assert figures["coarse_skew_slow_ns"] == pytest.approx(0.7)
    assert not holds


@pytest.mark.parametrize("late, holds", [(1.1265, True), (1.1295, False)])
def test_skew_limit_is_a_quarter_ring_period(late, holds):
    # clock early at 0.4865, so the count's late arrival gives 0.6400 and 0.6430
    data = f"(cclk0 ^) r 0.7000:0.8000 f 0.7500:{late:.4f}"
    fast = replace_register(case("timing_fast.txt"), "sample_a[0]", data, "(clk ^) r 0.4865:0.5000 f ---:---")
    figures, judged = flow_readout.judge(case("route.log"), "", corners(fast=fast))
    assert judged is holds
    assert figures["coarse_skew_ns"] == pytest.approx(late - 0.4865)


# EDGES AND CLOCKS
@pytest.mark.parametrize("register, data, clock", [
    ("sample_a[0]", "(cclk0 v) r 0.6924:0.7653 f 0.7776:0.8595", "(clk ^) r 0.4865:0.5377 f ---:---"),
    ("sample_a[0]", "(cclk4 ^) r 1.9424:2.0153 f 2.0276:2.1095", "(clk ^) r 0.4865:0.5377 f ---:---"),
    ("sample_b[0]", "(cclk0 ^) r 0.6269:0.6929 f 0.7175:0.7930", "(clk ^) r 0.4865:0.5377 f ---:---"),
    ("sample_a[1]", "(cclk0 ^) r 0.6964:0.7697 f 0.7800:0.8621", "(clk v) r 5.4865:5.5377 f ---:---"),
    ("sample_a[1]", "(cclk0 ^) r 0.6964:0.7697 f 0.7800:0.8621", "(clk ^) r ---:--- f 0.4865:0.5377"),
    ("sample_a[1]", "(cclk0 ^) r ---:--- f ---:---", "(clk ^) r 0.4865:0.5377 f ---:---"),
])
def test_wrong_edge_or_clock_fails(register, data, clock):
    slow = replace_register(case("timing_slow.txt"), register, data, clock)
    with pytest.raises(FlowError):
        flow_readout.judge(case("route.log"), "", corners(slow))


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("end\n", ""),
    lambda text: text.replace("worst slack max 0.0963\n", ""),
    lambda text: text.replace("worst slack min 0.6875\n", ""),
    lambda text: text.replace("worst slack max 0.0963", "worst slack max INF"),
    lambda text: text.replace("worst slack min 0.6875", "worst slack min 0.6875\nworst slack min 0.9"),
    lambda text: text.replace("(clk ^) r 0.4865:0.5377 f ---:---", "(clk ^) r 0.4865: f ---:---", 1),
    lambda text: text.replace("arrival port cclk4\n", ""),
    lambda text: text.replace("corner slow", "corner fast"),
    lambda text: text.replace("arrival data quantizer.sample_b[1]$_DFF_P_\n(cclk4 ^) r 1.8767:1.9426 f 1.9660:2.0414\n", ""),
    lambda text: text.replace("sample_b[1]", "sample_b[0]"),
    lambda text: text.replace("worst slack max 0.0963", "Error: corner_timing.tcl, 12 cannot read file"),
])
def test_garbled_timing_fails(change):
    with pytest.raises(FlowError):
        flow_readout.judge(case("route.log"), "", corners(change(case("timing_slow.txt"))))


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    lambda text: text.replace("Number of violations = 0.", "Number of violations = many."),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text.replace("Found 0 net violations.", "Found net violations."),
])
def test_garbled_route_log_fails(change):
    with pytest.raises(FlowError):
        flow_readout.judge(change(case("route.log")), "", corners())


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow_readout.judge(case("route.log"), "Short on met1\n", corners())


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        flow_readout.judge(case("route.log"), "", {"slow": case("timing_slow.txt")})


# THE COMMAND
def run_folder(tmp_path, route_log):
    for kind, name, text in (("logs", "5_2_route.log", route_log), ("reports", "5_route_drc.rpt", "")):
        folder = tmp_path / kind / flow_readout.STAGE_PATH
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    return tmp_path


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow_readout, "corner_timing", lambda stage, name: corners()[name])
    assert flow_readout.main(["flow_readout.py", str(run_folder(tmp_path, case("route.log")))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "violations = 0" in printed
    assert "setup_slack_ns = 0.0963" in printed
    assert "hold_slack_ns = 0.2114" in printed
    assert "coarse_skew_ns = 0.3756" in printed


def test_main_fails_over_the_skew_limit(tmp_path, monkeypatch, capsys):
    slow = replace_register(case("timing_slow.txt"), "sample_a[1]", "(cclk0 ^) r 0.9:1.0 f 1.0:1.2",
                            "(clk ^) r 0.4865:0.5377 f ---:---")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow_readout, "corner_timing", lambda stage, name: corners(slow)[name])
    assert flow_readout.main(["flow_readout.py", str(run_folder(tmp_path, case("route.log")))]) == 1
    assert "coarse_skew_ns = 0.7135" in capsys.readouterr().out.splitlines()


def test_main_fails_without_a_route_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow_readout, "corner_timing", lambda stage, name: corners()[name])
    assert flow_readout.main(["flow_readout.py", str(tmp_path)]) == 1


def test_main_fails_when_openroad_is_missing(tmp_path, monkeypatch):
    stage = tmp_path / "results" / flow_readout.STAGE_PATH
    liberty = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for folder, names in ((stage, ("6_final.odb", "6_final.spef")), (liberty, flow_readout.LIBERTY.values())):
        folder.mkdir(parents=True)
        for name in names:
            (folder / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    assert flow_readout.main(["flow_readout.py", str(run_folder(tmp_path, case("route.log")))]) == 1
