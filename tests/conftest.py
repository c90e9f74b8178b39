"""Listed misses: a test named in signoff/pending as 'miss:TEST_ID reason' runs and is reported, and does not fail CI.

A listed test that passes fails, so that its row is removed.
"""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


def listed_misses():
    found = {}
    if PENDING.is_file():
        for line in PENDING.read_text().splitlines():
            if line.startswith("miss:"):
                key, _, reason = line.partition(" ")
                found[key.removeprefix("miss:")] = reason.strip()
    return found


MISSES = listed_misses()
SEEN = []
# the mark a listed miss's report carries; user_properties travel from pytest-xdist's workers to its controller
MARK = "listed_miss"


def _listed(report):
    return report.when == "call" and any(name == MARK for name, _ in report.user_properties)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    reason = MISSES.get(item.nodeid)
    if reason is None or report.when != "call":
        return
    if report.failed:
        report.outcome = "passed"
        report.user_properties.append((MARK, reason))
    elif report.passed:
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} is listed as a miss in signoff/pending but passes: remove its row"


def pytest_runtest_logreport(report):
    # every process records what it sees; only the one that prints the summary (the only one without xdist,
    # the controller with it) shows its list
    if _listed(report):
        SEEN.append((report.nodeid, dict(report.user_properties)[MARK]))


def pytest_report_teststatus(report, config):
    if _listed(report):
        return "missed", "M", "MISS"


def pytest_terminal_summary(terminalreporter):
    if SEEN:
        terminalreporter.section("listed misses (failing, on signoff/pending)")
        for nodeid, reason in SEEN:
            terminalreporter.write_line(f"MISS {nodeid}: {reason}")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    """The kit with the C-extracted netlists of the CI sample, extracted first where they are missing."""
    import subprocess
    import tomllib

    from brinkliberty.kit import EXTRACT_COMMAND, EXTRACTED, Kit

    cells = tomllib.loads((ROOT / "config" / "ci.toml").read_text())["cells"]
    if any(not (ROOT / EXTRACTED / f"{cell}.spice").is_file() for cell in cells):
        subprocess.run(EXTRACT_COMMAND.split() + cells, cwd=ROOT, check=True)
    return Kit(extracted=ROOT / EXTRACTED)
