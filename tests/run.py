#!/usr/bin/env python3
# usage: python3 tests/run.py [NAME ...]   (make unit); tests/misses lists the known misses
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

MODULES = ["test_dac_post", "test_model", "test_model_wake", "test_model_fit", "test_flow_report", "test_figures", "test_datasheet", "test_model_stable",
           "test_merge_fingers"]
MISSES = os.path.join(common.ROOT, "tests", "misses")


def misses():
    listed = {}
    if not os.path.exists(MISSES):
        return listed
    with open(MISSES) as f:
        for line in f:
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            listed[parts[0]] = parts[1].strip() if len(parts) > 1 else ""
    return listed


def main():
    cases = []
    for name in MODULES:
        cases += __import__(name).CASES
    names = [n for n, _ in cases]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        sys.exit("tests/run.py: cases named twice: " + ", ".join(dup))
    only = set(sys.argv[1:])
    unknown = only - set(names)
    if unknown:
        sys.exit("tests/run.py: no case " + ", ".join(sorted(unknown)))
    listed = misses()
    passed = failed = 0
    bad = []
    t0 = time.time()
    for name, fn in cases:
        if only and name not in only:
            continue
        try:
            fn()
            reason = None
        except AssertionError as ex:
            reason = str(ex) or "assertion"
        except Exception as ex:
            reason = "the test itself broke: %s: %s" % (type(ex).__name__, ex)
        if reason is None:
            passed += 1
            if name in listed:
                bad.append(name)
                print("FAIL  %s: passes, but tests/misses lists it" % name)
            else:
                print("pass  %s" % name)
        else:
            failed += 1
            if name in listed:
                print("miss  %s: %s" % (name, reason))
            else:
                bad.append(name)
                print("FAIL  %s: %s" % (name, reason))
    stale = sorted(set(listed) - set(names))
    for name in stale:
        bad.append(name)
        print("FAIL  %s: tests/misses lists a case that does not exist" % name)
    n_miss = sum(1 for n in listed if n in names and (not only or n in only))
    print("listed misses (tests/misses): %d; wrong against the list: %d; %.1f s"
          % (n_miss, len(bad), time.time() - t0))
    print("%d passed, %d failed" % (passed, failed))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
