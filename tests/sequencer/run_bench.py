#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_bench.py: sequencer bench on Icarus, summed check counts
# ------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ("reset", "every_code", "code_changes")


class CannotRun(Exception):
    pass


def simulate(build):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CannotRun(f"cocotb is not installed ({error})")

    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.jsonl"
    results_xml = build / "results.xml"
    for stale in (results, results_xml):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / "sequencer.sv"],
                     hdl_toplevel="sequencer",
                     build_dir=build,
                     timescale=("1ps", "1ps"),
                     always=True,
                     log_file=build / "build.log")
        runner.test(test_module="sequencer_bench",
                    hdl_toplevel="sequencer",
                    build_dir=build,
                    test_dir=build,
                    results_xml=str(results_xml),
                    extra_env={"SEQUENCER_RESULTS": str(results)},
                    seed=1,
                    log_file=build / "sim.log")
    except (Exception, SystemExit) as error:
        raise CannotRun(f"simulation did not complete ({error!r}), see {build}")
    return results, results_xml


def collect(results, results_xml):
    # Every test must have finished without an exception. Failed checks
    # are counted by the tests themselves and never raise.
    if not results_xml.is_file():
        raise CannotRun(f"{results_xml} was not written")
    finished = set()
    for case in ElementTree.parse(results_xml).iter("testcase"):
        problems = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        if problems:
            raise CannotRun(f"test {case.get('name')} ended with {problems[0]}")
        finished.add(case.get("name"))
    missing = [name for name in TESTS if name not in finished]
    if missing:
        raise CannotRun(f"tests not run: {', '.join(missing)}")

    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            if record["test"] in records:
                raise CannotRun(f"test {record['test']} recorded twice")
            records[record["test"]] = record
    missing = [name for name in TESTS if name not in records]
    if missing:
        raise CannotRun(f"no counts from: {', '.join(missing)}")
    return [records[name] for name in TESTS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sequencer" / "bench")
    args = parser.parse_args()

    try:
        records = collect(*simulate(args.build.resolve()))
    except CannotRun as error:
        print(f"sequencer bench could not run: {error}", file=sys.stderr)
        return 1

    print(f"{'test':<14} {'slots':>6} {'tokens':>7} {'failed':>7} {'unknown':>8}")
    for record in records:
        print(f"{record['test']:<14} {record['slots']:>6} {record['tokens_read']:>7} "
              f"{record['failures']:>7} {record['unknown_outputs']:>8}")
    print(f"failures = {sum(record['failures'] for record in records)}")
    print(f"unknown_outputs = {sum(record['unknown_outputs'] for record in records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
