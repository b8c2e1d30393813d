from pathlib import Path

import pytest

from glueswitch.rules import load_rules
from glueswitch.template import build_template

SUMMARIES = pytest.StashKey[dict]()


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def template(rules):
    return build_template(rules)


# SLOW TESTS FIRST
# The test workers take tests in the order collected, and a slow test taken last leaves the others
# idle at the end, so tests marked slow are collected first.
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("slow") is None)


# SUMMARIES
# The rows of a summary file may be drawn on several test workers, so each worker hands its rows to
# the controlling process, which writes the file once. A run that drew only some rows leaves the file
# as it was.
def pytest_configure(config):
    config.stash[SUMMARIES] = {}


@pytest.fixture(scope="session")
def summary_rows(request):
    """The rows by key of the summary file at path, to be filled in by the tests."""
    summaries = request.config.stash[SUMMARIES]

    def rows(path, header, keys):
        summary = summaries.setdefault(str(path), {"header": header, "keys": list(keys), "rows": {}})
        return summary["rows"]
    return rows


@pytest.hookimpl(optionalhook=True)
def pytest_testnodedown(node, error):
    summaries = node.config.stash[SUMMARIES]
    for path, summary in getattr(node, "workeroutput", {}).get("summaries", {}).items():
        summaries.setdefault(path, {**summary, "rows": {}})["rows"].update(summary["rows"])


def pytest_sessionfinish(session):
    summaries = session.config.stash[SUMMARIES]
    if hasattr(session.config, "workeroutput"):
        session.config.workeroutput["summaries"] = summaries
        return
    for path, summary in summaries.items():
        if all(key in summary["rows"] for key in summary["keys"]):
            lines = [summary["header"]] + [summary["rows"][key] for key in summary["keys"]]
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("\n".join(lines) + "\n")
