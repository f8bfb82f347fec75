#!/usr/bin/env python3
"""Test runner with a plain closing count."""

import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def main():
    with tempfile.TemporaryDirectory() as folder:
        report = Path(folder) / "junit.xml"
        code = pytest.main(["-v", "-p", "no:cacheprovider", f"--junitxml={report}", str(ROOT / "tests")])
        if not report.exists():
            print("0 passed, 1 failed")
            return 1
        suite = ElementTree.parse(report).getroot()
        if suite.tag == "testsuites":
            suite = suite[0]
        total = int(suite.get("tests", 0))
        failed = int(suite.get("failures", 0)) + int(suite.get("errors", 0))
        skipped = int(suite.get("skipped", 0))
    passed = total - failed - skipped
    print(f"{passed} passed, {failed} failed" + (f", {skipped} skipped" if skipped else ""))
    if total == 0:
        return 1
    return 0 if code == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
