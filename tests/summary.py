"""Print the closing line `N passed, N failed` from a pytest JUnit XML file; exit 1 on failures."""
import sys
import xml.etree.ElementTree as ET


def main(path):
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as err:
        print(f"{path}: cannot read test results: {err}", file=sys.stderr)
        print("0 passed, 1 failed")
        return 1
    passed = failed = 0
    for case in root.iter("testcase"):
        kids = {c.tag for c in case}
        if kids & {"failure", "error"}:
            failed += 1
        elif "skipped" in kids:
            failed += 1  # nothing may be skipped: a skip counts against the run
        else:
            passed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/test/junit.xml"))
