"""Logic bench: the reset test and the cocotb bench of pll_ctrl, both on Icarus.

Prints reset_unknowns, failures, and misses (failed checks that name an open
item of the design, which are listed but not counted as failures), and exits
non-zero when either simulation does not run to its end.
"""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.join(ROOT, "tests", "logic")
RTL = os.path.join(ROOT, "rtl", "pll_ctrl.sv")


def reset_test(work):
    image = os.path.join(work, "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, RTL, os.path.join(HERE, "reset_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"reset test printed no count:\n{result.stdout}{result.stderr}")
    return int(found[0])


def bench(work, tests=None):
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [HERE, ROOT]
    checks = os.path.join(work, "checks.jsonl")
    if os.path.exists(checks):
        os.remove(checks)
    results = os.path.join(work, "results.xml")
    if os.path.exists(results):
        os.remove(results)

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=os.path.join(work, "sim_build"),
                 timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel="pll_ctrl", test_module="bench_pll_ctrl", test_dir=work,
                build_dir=os.path.join(work, "sim_build"), results_xml=results,
                extra_env={"LOGIC_CHECKS": checks, "COCOTB_RANDOM_SEED": "1"},
                testcase=tests)

    if not os.path.exists(results):
        raise RuntimeError("the cocotb bench wrote no results")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    outcome = {}
    for case in cases:
        outcome[case.get("name")] = case.find("failure") is None and case.find("error") is None
    if not outcome:
        raise RuntimeError("the cocotb bench ran no test")

    failed = []
    misses = []
    recorded = {}
    if os.path.exists(checks):
        with open(checks) as handle:
            for line in handle:
                entry = json.loads(line)
                recorded.setdefault(entry["case"], []).append(entry)
                if entry["passed"]:
                    continue
                text = f"{entry['case']}: {entry['check']}: {entry['detail']}"
                if entry.get("open_item"):
                    misses.append(f"{text} (open item {entry['open_item']})")
                else:
                    failed.append(text)
    for name, passed in outcome.items():
        if not passed and not any(not e["passed"] and not e.get("open_item") for e in recorded.get(name, [])):
            failed.append(f"{name}: stopped before its checks ended")
    for name in outcome:
        if not recorded.get(name):
            failed.append(f"{name}: made no check")
    total = sum(len(entries) for entries in recorded.values())
    return failed, misses, total, len(outcome)


def main(argv):
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    os.makedirs(work, exist_ok=True)
    tests = argv[1:] or None

    unknowns = reset_test(work)
    failed, misses, total, cases = bench(work, tests)
    for line in failed:
        print(f"failure: {line}")
    for line in misses:
        print(f"miss: {line}")
    print(f"{cases} cases, {total} checks")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(failed)}")
    print(f"misses = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
