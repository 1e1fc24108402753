import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
PERIOD_NS = 125.0


class FlowError(RuntimeError):
    pass


# REPORTS
def route_violations(report, log):
    """Violations left by detailed routing: the DRC report's entries, and the log's last count."""
    report = Path(report)
    log = Path(log)
    if not report.is_file():
        raise FlowError(f"{report}: no route DRC report")
    if not log.is_file():
        raise FlowError(f"{log}: no route log")
    entries = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log}: detailed routing reported no violation count")
    return max(entries, int(counts[-1]))


def slack(text, name):
    """The slack printed as 'name = X' in ns, exactly once and finite."""
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > PERIOD_NS:
        raise FlowError(f"{name} = {values[0]}: no constrained path")
    return value


# FLOW
def make_variable(name):
    done = subprocess.run([str(ROOT / "flow" / "run.sh"), "-s", f"print-{name}"], capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", done.stdout, flags=re.MULTILINE)
    if done.returncode != 0 or not match or not match[1].split():
        raise FlowError(f"the flow does not define {name}: {done.stderr.strip()[-500:]}")
    return match[1].split()


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}); see {WORK / 'flow.log'}")


def corner_slack(corner, results):
    environment = dict(os.environ)
    environment.update({
        "LIBERTY": " ".join(make_variable(f"{corner.upper()}_LIB_FILES")),
        "ODB": str(results / "6_final.odb"),
        "SDC": str(results / "6_final.sdc"),
        "SPEF": str(results / "6_final.spef"),
    })
    for name in ("ODB", "SDC", "SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]}: missing")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "slack.tcl")],
                          env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (WORK / f"slack_{corner}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, flags=re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed; see {WORK / f'slack_{corner}.log'}")
    return slack(text, "setup_slack_ns"), slack(text, "hold_slack_ns")


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    run_flow()
    results = Path(make_variable("RESULTS_DIR")[0])
    reports = Path(make_variable("REPORTS_DIR")[0])
    logs = Path(make_variable("LOG_DIR")[0])
    print(f"route_violations = {route_violations(reports / '5_route_drc.rpt', logs / '5_2_route.log')}")
    for corner in CORNERS:
        setup, hold = corner_slack(corner, results)
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow bench: {error}")
