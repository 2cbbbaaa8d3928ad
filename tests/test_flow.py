import json
import re
import shutil
from pathlib import Path

import pytest

from grove_edge import flow

CASES = Path(__file__).parent / "cases"


def case_text(name):
    return (CASES / name).read_text()


def power_section(name):
    return flow.section(case_text(name), "finish report_power")


# Corner slack
def test_worst_of_setup_and_hold_at_each_corner():
    slacks = flow.corner_slacks(case_text("flow_corner_slack.rpt"))
    assert flow.worst_slack(slacks, "slow") == pytest.approx(-0.25)
    assert flow.worst_slack(slacks, "fast") == pytest.approx(0.04)


def test_worst_slack_in_either_line_order():
    lines = case_text("flow_corner_slack.rpt").splitlines()
    slacks = flow.corner_slacks("\n".join(reversed(lines)))
    assert flow.worst_slack(slacks, "slow") == pytest.approx(-0.25)
    assert flow.worst_slack(slacks, "fast") == pytest.approx(0.04)


def test_missing_corner_fails():
    slacks = flow.corner_slacks(case_text("flow_corner_slack_one_corner.rpt"))
    assert flow.worst_slack(slacks, "slow") == pytest.approx(0.31)
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(slacks, "fast")


def test_missing_hold_fails():
    slacks = flow.corner_slacks("slow max 1.0\nfast max 2.0\nfast min 0.1\n")
    with pytest.raises(flow.FlowError, match="min"):
        flow.worst_slack(slacks, "slow")


@pytest.mark.parametrize("name", ["flow_corner_slack_garbled.rpt",
                                  "flow_corner_slack_unconstrained.rpt"])
def test_garbled_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case_text(name))


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks("slow max 1.0\nslow max -1.0\n")


# Power
def test_power_at_each_corner():
    power = flow.corner_power(power_section("flow_finish.rpt"))
    assert power == pytest.approx({"slow": 2.08e-3, "fast": 3.06e-3})
    power = flow.corner_power(power_section("flow_finish_slow_higher.rpt"))
    assert power == pytest.approx({"slow": 4.12e-3, "fast": 3.06e-3})


def test_power_missing_corner_fails():
    power = flow.corner_power(power_section("flow_finish_one_corner.rpt"))
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_value(power, "fast", "power")


def test_garbled_power_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_power(power_section("flow_finish_garbled.rpt"))


def test_missing_power_section_fails():
    with pytest.raises(flow.FlowError, match="report_power"):
        power_section("flow_finish_no_power.rpt")


# Routing
def test_route_violations():
    metrics = json.loads(case_text("flow_route.json"))
    assert flow.route_violations(metrics) == 3


@pytest.mark.parametrize("value", [None, 2.5, -1, "0"])
def test_bad_route_count_fails(value):
    metrics = {} if value is None else {"detailedroute__route__drc_errors": value}
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


# Whole run folder
def run_folder(root, finish="flow_finish.rpt", slack="flow_corner_slack.rpt"):
    results = root / "results" / flow.DESIGN
    reports = root / "reports" / flow.DESIGN
    logs = root / "logs" / flow.DESIGN
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"odb")
    (results / "6_final.gds").write_bytes(b"gds")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / finish, reports / "6_finish.rpt")
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    return root


def test_figures_from_a_run(tmp_path):
    values, _, highest = flow.figures(run_folder(tmp_path))
    assert values["route_violations"] == 3
    assert values["slack_slow_ns"] == pytest.approx(-0.25)
    assert values["slack_fast_ns"] == pytest.approx(0.04)
    assert values["power_mw"] == pytest.approx(3.06)
    assert highest == "fast"

    values, _, highest = flow.figures(run_folder(tmp_path / "slow", "flow_finish_slow_higher.rpt"))
    assert values["power_mw"] == pytest.approx(4.12)
    assert highest == "slow"


def test_missing_layout_fails(tmp_path):
    root = run_folder(tmp_path)
    (root / "results" / flow.DESIGN / "6_final.gds").unlink()
    with pytest.raises(flow.FlowError, match="6_final.gds"):
        flow.figures(root)


def test_missing_report_fails(tmp_path):
    root = run_folder(tmp_path)
    (root / "reports" / flow.DESIGN / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError, match="6_corner_slack"):
        flow.figures(root)


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho stage failed\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    run_folder(tmp_path / "work")
    assert flow.main(["--dir", str(tmp_path / "work")]) == 1
    assert "exited with 2" in capsys.readouterr().err


# One flow run shared by the corners' runs
def fake_flow(tmp_path, runs):
    """A flow script that counts its runs in the file runs and leaves the case reports."""
    script = tmp_path / "fake_run.sh"
    script.write_text(f"""#!/bin/sh
echo run >> {runs}
work=$1
mkdir -p $work/results/{flow.DESIGN} $work/reports/{flow.DESIGN} $work/logs/{flow.DESIGN}
echo odb > $work/results/{flow.DESIGN}/6_final.odb
echo gds > $work/results/{flow.DESIGN}/6_final.gds
cp {CASES / 'flow_route.json'} $work/logs/{flow.DESIGN}/5_2_route.json
cp {CASES / 'flow_finish.rpt'} $work/reports/{flow.DESIGN}/6_finish.rpt
cp {CASES / 'flow_corner_slack.rpt'} $work/reports/{flow.DESIGN}/6_corner_slack.rpt
""")
    script.chmod(0o755)
    return script


def test_corners_share_one_run(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    monkeypatch.setattr(flow, "SCRIPT", fake_flow(tmp_path, runs))
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert flow.main(["--dir", str(tmp_path / "spec" / corner), "--shared"]) == 0
    assert runs.read_text().count("run") == 1
    out = capsys.readouterr().out
    assert out.count("read the reports of the flow run") == 2
    assert out.count("slack_fast_ns = 0.040") == 3


def test_changed_input_runs_again(tmp_path, monkeypatch):
    runs = tmp_path / "runs"
    monkeypatch.setattr(flow, "SCRIPT", fake_flow(tmp_path, runs))
    source = tmp_path / "logic.sv"
    source.write_text("module a; endmodule\n")
    first = flow.shared_run(tmp_path / "shared", flow.inputs_key([source]), report=lambda line: None)
    source.write_text("module b; endmodule\n")
    second = flow.shared_run(tmp_path / "shared", flow.inputs_key([source]), report=lambda line: None)
    assert first != second
    assert runs.read_text().count("run") == 2


def test_failed_shared_run_is_not_reused(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho stage failed\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    for corner in ("tt", "ss_hot"):
        assert flow.main(["--dir", str(tmp_path / "spec" / corner), "--shared"]) == 1
    assert not list((tmp_path / "spec" / "shared").glob("*/finished"))


def test_missing_input_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing flow input"):
        flow.inputs_key([tmp_path / "absent.sv"])


def test_key_covers_the_project_inputs():
    assert flow.inputs_key() == flow.inputs_key()
    assert all(path.is_file() for path in flow.INPUTS)


def test_key_covers_every_file_of_the_config():
    config = (flow.ROOT / "flow" / "config.mk").read_text()
    named = set(re.findall(r"[\w]+\.(?:sv|sdc|tcl)\b", config))
    assert named <= {path.name for path in flow.INPUTS}
    assert {path.name for path in (flow.ROOT / "flow").iterdir()} <= {path.name for path in flow.INPUTS}
