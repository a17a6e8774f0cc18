#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
TIMING_CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
# Power is taken at tt, 25 C, 1.8 V with cal_clk at 120 MHz and every input toggling 0.1 times per period (sta.tcl).
POWER_CORNER = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def metric(results, stage, key):
    path = results["logs"] / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error!r}")
    return float(value)


def run_sta(results, liberty, log):
    env = dict(os.environ, RESULTS_DIR=str(results["results"]), LIBERTY=str(liberty),
               SDC=str(FLOW / "cal_fsm.sdc"))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")],
                          env=env, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^(\[ERROR|Error:)", done.stdout + done.stderr, re.M):
        fail(f"timing run failed, see {log}")
    figures = dict(re.findall(r"^(setup_slack|hold_slack|power) (\S+)$", done.stdout, re.M))
    if set(figures) != {"setup_slack", "hold_slack", "power"}:
        fail(f"timing run printed no slack or power, see {log}")
    return {name: float(value) for name, value in figures.items()}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        fail("FLOW_HOME and PDK_ROOT must be set")
    liberty = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or FLOW.parent / "build" / "flow").resolve()
    if run_dir.is_relative_to(Path(flow_home).resolve()):
        fail(f"run folder {run_dir} lies inside FLOW_HOME")

    # CLEAN RUN
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    run_dir.mkdir(parents=True, exist_ok=True)

    # FLOW
    # Yosys's abc hangs under a long TMPDIR. Two cores at most, because the sign-off runs many benches at once.
    cores = os.environ.get("NUM_CORES") or str(max(1, min(2, (os.cpu_count() or 1) // 4)))
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=cores)
    log = run_dir / "flow.log"
    with log.open("w") as out:
        done = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                               f"WORK_HOME={run_dir}", "all", "drc"],
                              cwd=run_dir, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        fail(f"flow failed, see {log}")
    tail = Path("sky130hd") / "cal_fsm" / "base"
    results = {name: run_dir / name / tail for name in ("logs", "reports", "results")}

    # VIOLATIONS
    violations = {
        "route_drc": metric(results, "5_2_route", "detailedroute__route__drc_errors"),
        "antenna_nets": metric(results, "5_2_route", "detailedroute__antenna__violating__nets"),
    }
    for check in ("max_slew", "max_cap", "max_fanout", "setup_violation_count", "hold_violation_count"):
        violations[check] = metric(results, "6_report", f"finish__timing__drv__{check}")
    drc_database = results["reports"] / "6_drc.lyrdb"
    try:
        drc_text = drc_database.read_text()
    except OSError as error:
        fail(f"no KLayout DRC report: {error!r}")
    if "<report-database>" not in drc_text:
        fail(f"{drc_database} is not a KLayout report database")
    violations["klayout_drc"] = drc_text.count("<item>")

    # SIGN-OFF TIMING
    corners = {name: run_sta(results, liberty / lib, run_dir / f"sta_{name}.log")
               for name, lib in TIMING_CORNERS.items()}
    typical = run_sta(results, liberty / POWER_CORNER, run_dir / "sta_typical.log")
    area = metric(results, "6_report", "finish__design__instance__area__stdcell")

    for name, count in violations.items():
        print(f"{name}: {count:g}", file=sys.stderr)
    for name, figures in corners.items():
        print(f"{name}: setup {figures['setup_slack']:.3f} ns, hold {figures['hold_slack']:.3f} ns", file=sys.stderr)
    print(f"violations = {sum(violations.values()):g}")
    print(f"setup_slack_ns = {min(figures['setup_slack'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack'] for figures in corners.values()):.4f}")
    print(f"power_uw = {typical['power'] * 1e6:.2f}")
    print(f"area_um2 = {area:.2f}")


if __name__ == "__main__":
    main()
