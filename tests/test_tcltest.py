"""tcltest suite through pytest"""

import re
import subprocess
from pathlib import Path

TESTS = Path(__file__).resolve().parent
RUNNER = TESTS / "run_tcltest.tcl"
TIMEOUT = 600


def run_runner(*arguments):
    """Run the tcltest runner and return its exit code and output"""
    print("running:", RUNNER, *arguments)
    result = subprocess.run(
        ["tclsh", str(RUNNER), *arguments],
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=TIMEOUT,
    )
    print(result.stdout)
    print(result.stderr)
    return result.returncode, result.stdout + result.stderr


def totals(output):
    """Read the runner's totals line"""
    match = re.search(
        r"Total\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)", output
    )
    assert match, "the runner printed no totals"
    return [int(number) for number in match.groups()]


def test_tcltest_suite():
    code, output = run_runner()
    total, passed, skipped, failed = totals(output)
    assert code == 0
    assert total > 0
    assert failed == 0
    assert skipped == 0
    assert passed == total


def test_runner_fails_on_a_failing_test():
    code, output = run_runner(str(TESTS / "cases" / "tcltest_failing"))
    assert code != 0
    assert totals(output) == [2, 1, 0, 1]


def test_runner_fails_on_a_broken_file():
    code, output = run_runner(str(TESTS / "cases" / "tcltest_broken"))
    assert code != 0
    assert "broken.test" in output


def test_runner_fails_on_no_tests(tmp_path):
    code, output = run_runner(str(tmp_path))
    assert code != 0
    assert "no tcltest ran" in output


def test_runner_fails_on_a_missing_folder(tmp_path):
    code, output = run_runner(str(tmp_path / "nowhere"))
    assert code != 0
    assert "does not exist" in output
