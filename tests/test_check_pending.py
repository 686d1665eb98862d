#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_check_pending.py -- pending list reader and gate filter
# ----------------------------------------------------------------------------
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import check_pending  # noqa: E402

results = []


def case(name, condition):
    results.append(condition)
    print(("PASS " if condition else "FAIL ") + name)


def run(text):
    with tempfile.NamedTemporaryFile("w", suffix=".pending", delete=False) as handle:
        handle.write(text)
    try:
        return check_pending.main(["check_pending", handle.name])
    finally:
        os.unlink(handle.name)


case("plain rows pass", run("slipcq:cell:x  not built yet\n# note\n\n") == 0)
case("kit median row fails", run("slipcq:reference:typ  median 30 %\n") == 1)
case("unseen gate row fails", run("slipcq:check:unseen_points  not met\n") == 1)
case("timed paths in the reason fails", run("slipcq:check:x  timed paths at 12 %\n") == 1)
case("sign-off arcs row fails", run("sample:arcs:sg13g2_dfrbp_1/typ/delay  6 % off\n") == 1)
case("left-out arc with its unseen-point error passes",
     run("slipcq:arc:c/D/CLK/setup_rising/rise_constraint/min_dq  left out: unseen-point error +6.1 ps\n") == 0)
case("arc key naming a gate fails", run("slipcq:arc:unseen_points  not met\n") == 1)
case("check row with the same reason fails",
     run("slipcq:check:c_setup  left out: unseen-point error +6.1 ps\n") == 1)
case("garbled row fails", run("just-one-word\n") == 1)
case("key without a check fails", run("slipcq  reason\n") == 1)
case("missing file fails", check_pending.main(["check_pending", "no/such/pending"]) == 1)
case("the project's list passes",
     check_pending.main(["check_pending", os.path.join(os.path.dirname(__file__), "..",
                                                       "signoff", "pending")]) == 0)

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
