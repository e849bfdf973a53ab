#!/usr/bin/env python3
# ============================================================================
# run_logic.py            logic bench runner, cocotb on Icarus
# ============================================================================

import argparse
import importlib
import json
import logging
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "logic"
SEED = 1

sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))


class BenchError(Exception):
    pass


# ---- groups --------------------------------------------------------------------
# One build of the design for each group. Parameters go to the top level only.
CTRL_SOURCES = [
    "rtl/sync2.sv",
    "rtl/reset_sync.sv",
    "rtl/sequencer.sv",
    "rtl/band_search.sv",
    "rtl/lms.sv",
    "rtl/lock_detect.sv",
    "rtl/accumulator.sv",
    "rtl/generated/regs_netlist.v",
    "rtl/ctrl.sv",
    "tb/cocotb/ctrl_harness.sv",
]

# Shorter counts where a case does not judge them: the Kvco count falls from
# 8192 to 1024 cycles with its nominal difference scaled to match, vctrl's
# settling wait from 750 to 150 cycles (the plant starts with both filter
# nodes at vmid), and in the calibration cases the band count from 1024 to
# 512 cycles, where the lock point is then not judged.
SHORT_COUNTS = {"HOLD_CYCLES": 150, "KVCO_CYCLES": 1024, "KVCO_NOMINAL": 7}

GROUPS = [
    {
        "name": "accumulator",
        "toplevel": "accumulator",
        "sources": ["rtl/accumulator.sv"],
        "module": "test_accumulator",
        "parameters": {},
    },
    {
        "name": "ctrl_start",
        "toplevel": "ctrl_harness",
        "sources": CTRL_SOURCES,
        "module": "test_ctrl_start",
        "parameters": {},
    },
    {
        "name": "ctrl_hold",
        "toplevel": "ctrl_harness",
        "sources": CTRL_SOURCES,
        "module": "test_ctrl_hold",
        "parameters": {},
    },
    {
        "name": "ctrl_search",
        "toplevel": "ctrl_harness",
        "sources": CTRL_SOURCES,
        "module": "test_ctrl_search",
        "parameters": SHORT_COUNTS,
    },
    {
        "name": "ctrl_recovery",
        "toplevel": "ctrl_harness",
        "sources": CTRL_SOURCES,
        "module": "test_ctrl_recovery",
        "parameters": SHORT_COUNTS,
    },
    {
        "name": "ctrl_calibration",
        "toplevel": "ctrl_harness",
        "sources": CTRL_SOURCES,
        "module": "test_ctrl_calibration",
        "parameters": dict(SHORT_COUNTS, SEARCH_CYCLES=512),
    },
]


def cases_of(group):
    import bench
    importlib.import_module(group["module"])
    return bench.CASES.get(group["module"], [])


# ---- one group -------------------------------------------------------------------
def run_group(group, selected):
    from cocotb_tools.runner import get_runner

    cases = [name for name in cases_of(group) if not selected or name in selected]
    if not cases:
        return [], {}

    sources = [ROOT / source for source in group["sources"]]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source.relative_to(ROOT)}")

    build_dir = BUILD / group["name"]
    build_dir.mkdir(parents=True, exist_ok=True)
    figures_path = build_dir / "figures.json"
    results_path = build_dir / "results.xml"
    for stale in (figures_path, results_path):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sources,
            hdl_toplevel=group["toplevel"],
            parameters=group["parameters"],
            build_dir=build_dir,
            timescale=("1ns", "1ps"),
            always=True,
            log_file=build_dir / "build.log",
        )
    except Exception as error:
        raise BenchError(f"{group['name']}: build failed ({error}), see {build_dir / 'build.log'}")

    environment = {
        "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]),
        "LOGIC_FIGURES": str(figures_path),
        "COCOTB_TRUST_INERTIAL_WRITES": "1",
    }
    try:
        runner.test(
            test_module=group["module"],
            hdl_toplevel=group["toplevel"],
            testcase=cases,
            seed=SEED,
            build_dir=build_dir,
            test_dir=build_dir,
            results_xml=str(results_path),
            extra_env=environment,
            log_file=build_dir / "sim.log",
        )
    except (Exception, SystemExit) as error:
        raise BenchError(f"{group['name']}: simulation stopped ({error}), see {build_dir / 'sim.log'}")

    results = read_results(results_path)
    missing = [name for name in cases if name not in results]
    if missing:
        raise BenchError(f"{group['name']}: no result for {', '.join(missing)}, see {build_dir / 'sim.log'}")

    figures = {}
    if figures_path.exists():
        figures = json.loads(figures_path.read_text())
    return [(name, *results[name]) for name in cases], figures


def read_results(path):
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {path}: {error}")
    results = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"a test case without a name in {path}")
        failure = testcase.find("failure")
        error = testcase.find("error")
        skipped = testcase.find("skipped")
        if failure is None and error is None and skipped is None:
            results[name] = ("PASS", "", False)
            continue
        if skipped is not None:
            results[name] = ("FAIL", "skipped", True)
            continue
        node = failure if failure is not None else error
        message = (node.get("message") or "").splitlines()
        reason = message[0] if message else "no message"
        crashed = node.get("type") != "AssertionError"
        if crashed:
            reason = f"{node.get('type')}: {reason}"
        results[name] = ("FAIL", reason, crashed)
    return results


# ---- main ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("cases", nargs="*", help="run only these cases")
    parser.add_argument("--list", action="store_true", help="list the cases and stop")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a case fails")
    arguments = parser.parse_args()
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    logging.getLogger().setLevel(logging.WARNING)

    if arguments.list:
        for group in GROUPS:
            for name in cases_of(group):
                print(f"{group['name']:18s} {name}")
        return 0

    rows = []
    figures = {}
    try:
        for group in GROUPS:
            group_rows, group_figures = run_group(group, set(arguments.cases))
            for name, verdict, reason, crashed in group_rows:
                note = group_figures.get(f"note.{name}", "")
                if verdict == "PASS":
                    reason = note
                elif note:
                    reason = f"{reason} ({note})"
                print(f"{name:34s} {verdict}  {reason}".rstrip(), flush=True)
                if crashed:
                    raise BenchError(f"{name} crashed: {reason}")
            rows += group_rows
            figures.update(group_figures)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    failures = sum(1 for row in rows if row[1] != "PASS")
    if arguments.cases:
        unknown = set(arguments.cases) - {row[0] for row in rows}
        if unknown:
            print(f"logic bench could not run: no case {', '.join(sorted(unknown))}", file=sys.stderr)
            return 1
        return 1 if arguments.strict and failures else 0

    if "unknown_outputs" not in figures:
        print("logic bench could not run: the reset test printed no count", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 1 if arguments.strict and failures else 0


if __name__ == "__main__":
    sys.exit(main())
