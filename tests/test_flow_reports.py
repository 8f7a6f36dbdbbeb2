"""flow/run.py --judge on a small work folder written here, clean and with one fault at a time."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

UP_PATHS = """up paths begin
Startpoint: up (input port clocked by clk)
Endpoint: decision$_DFF_P_ (rising edge-triggered flip-flop clocked by clk)
                              1.000   slack (MET)
Startpoint: up (input port clocked by clk)
Endpoint: decision$_DFF_P_ (rising edge-triggered flip-flop clocked by clk)
                              0.200   slack (MET)
up paths end
"""

TYPICAL = """Net clk
 Pin capacitance: 7.8-9.3
 Wire capacitance: 21.2
 Total capacitance: 29.0-30.5
 Number of drivers: 1
registers 98
up_load register decision$_DFF_P_/D sg13g2_dfrbpq_2
                          Power      Power      Power      Power (Watts)
Total                4.4171e-04 1.7760e-04 3.0445e-07 6.1962e-04 100.0%
"""

# One line as OpenSTA prints a slew violator
VIOLATOR = "_1919_/Y                                0.500   0.600  -0.100 (VIOLATED)\n"


def corner_report(corner, violator_lines="", setup="0.7823"):
    text = (" capacitance 1fF\ncheck_setup begin\ncheck_setup end\n"
            f"worst slack max {setup}\nworst slack min 0.2871\n"
            f"violators begin\n{violator_lines}violators end\n{UP_PATHS}")
    return text + (TYPICAL if corner == "typical" else "")


def work_folder(root, slow_violators="", antenna_nets=0, antenna_report="", setups=None):
    logs = root / "logs" / "ihp-sg13g2" / "controller" / "base"
    reports = root / "reports" / "ihp-sg13g2" / "controller" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for corner in ("slow", "slow_clk45", "fast", "fast_clk45", "typical"):
        text = corner_report(corner, slow_violators if corner == "slow" else "", (setups or {}).get(corner, "0.7823"))
        (root / f"corner_{corner}.rpt").write_text(text)
    # The router's JSON log holds the antenna count once for each check; the last one stands.
    (logs / "5_2_route.json").write_text(
        '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 3, '
        f'"detailedroute__antenna__violating__nets": {antenna_nets}}}')
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 2140,
                                                    "finish__design__instance__area__stdcell": 23042.9}))
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text(antenna_report)
    return root


def judge(capsys, folder):
    code = flow_run.main(["--judge", str(folder)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, figures, err


def test_clean_folder(tmp_path, capsys):
    code, figures, err = judge(capsys, work_folder(tmp_path))
    assert code == 0, err
    assert figures["violators"] == "0"
    assert figures["antenna_nets"] == "0"
    assert figures["setup_slack_ns"] == "0.7823"


def test_one_violator_line_fails(tmp_path, capsys):
    code, figures, err = judge(capsys, work_folder(tmp_path, slow_violators=VIOLATOR))
    assert code == 1
    assert figures["violators"] == "1"
    assert "violators at the slow or fast corner" in err


def test_antenna_violation_fails(tmp_path, capsys):
    code, figures, err = judge(capsys, work_folder(tmp_path, antenna_nets=1, antenna_report="Net: up\n"))
    assert code == 1
    assert figures["antenna_nets"] == "1"
    assert "violate the antenna rules" in err


@pytest.mark.parametrize("listing", ["Net: up\n", "Net up  _264_/B2 (sg13g2_a21oi_1)    Metal3    PAR:   43.13*\n"])
def test_antenna_count_against_its_report(tmp_path, capsys, listing):
    code, figures, err = judge(capsys, work_folder(tmp_path, antenna_report=listing))
    assert code == 1
    assert "antenna_nets" not in figures
    assert "its report lists 1 nets" in err


@pytest.mark.parametrize("missing", ["violators", "antenna report"])
def test_a_missing_section_fails(tmp_path, capsys, missing):
    folder = work_folder(tmp_path)
    if missing == "violators":
        path = folder / "corner_fast.rpt"
        path.write_text(path.read_text().replace("violators begin\nviolators end\n", ""))
    else:
        (folder / "reports" / "ihp-sg13g2" / "controller" / "base" / "drt_antennas.log").unlink()
    code, _, err = judge(capsys, folder)
    assert code == 1
    assert ("fast violators" if missing == "violators" else "drt_antennas.log was not written") in err


@pytest.mark.parametrize("setups, worst", [({"slow": "0.1400", "slow_clk45": "3.5000"}, "0.1400"),
                                           ({"slow": "3.5000", "slow_clk45": "0.1400"}, "0.1400"),
                                           ({"fast_clk45": "-0.0500"}, "-0.0500")])
def test_worst_setup_over_both_duties(tmp_path, capsys, setups, worst):
    code, figures, err = judge(capsys, work_folder(tmp_path, setups=setups))
    assert figures["setup_slack_ns"] == worst
    assert code == 0, err


def test_a_missing_duty_session_fails(tmp_path, capsys):
    folder = work_folder(tmp_path)
    (folder / "corner_slow_clk45.rpt").unlink()
    code, figures, err = judge(capsys, folder)
    assert code == 1
    assert "setup_slack_ns" not in figures
    assert "corner_slow_clk45.rpt was not written" in err
