"""Reading the logic bench's case output into its sign-off figures."""

import re

CHECK = re.compile(r"^check (\S+) (\S+) (pass|FAIL)(?: (.*))?$")
LOR = re.compile(r"^lor (\S+) (\S+) (-?[0-9.]+)$")
UNKNOWN = re.compile(r"^unknown (\S+) (\S+) ([0-9]+)$")
LAG = re.compile(r"^lag (\S+) (\S+) (-?[0-9]+\.[0-9]+)$")
DONE = re.compile(r"^done (\S+) checks ([0-9]+) failures ([0-9]+)$")
KEYWORDS = ("check ", "lor ", "unknown ", "lag ", "done ", "worst ", "ring ")
ERRORS = ("ERROR", "error:", "FATAL", "Segmentation")


def parse_case(text, case):
    """Checks, LOR latencies, unknown-output counts and lock lags (ps) of one case's run.

    Raises ValueError when the run did not finish, printed an error, or
    printed a result line that does not parse or names another case.
    """
    result = {"checks": [], "lor": [], "unknown": [], "lag": []}
    done = None
    for line in text.splitlines():
        line = line.strip()
        if any(word in line for word in ERRORS):
            raise ValueError(f"{case}: simulator error: {line}")
        if not line.startswith(KEYWORDS):
            continue
        if line.startswith(("worst ", "ring ")):
            continue
        match = CHECK.match(line) or LOR.match(line) or UNKNOWN.match(line) or LAG.match(line) or DONE.match(line)
        if match is None:
            raise ValueError(f"{case}: unreadable line: {line}")
        if match.group(1) != case:
            raise ValueError(f"{case}: line of another case: {line}")
        if match.re is CHECK:
            result["checks"].append((match.group(2), match.group(3) == "pass", match.group(4) or ""))
        elif match.re is LOR:
            result["lor"].append((match.group(2), float(match.group(3))))
        elif match.re is UNKNOWN:
            result["unknown"].append((match.group(2), int(match.group(3))))
        elif match.re is LAG:
            result["lag"].append((match.group(2), float(match.group(3))))
        else:
            done = (int(match.group(2)), int(match.group(3)))
    if done is None:
        raise ValueError(f"{case}: the run never finished")
    failed = sum(1 for check in result["checks"] if not check[1])
    if done != (len(result["checks"]), failed):
        raise ValueError(f"{case}: closing line counts {done}, lines show {len(result['checks'])} and {failed}")
    if not result["checks"]:
        raise ValueError(f"{case}: no checks")
    return result


def summarise(results):
    """Failed checks, unknown outputs after reset and the worst LOR latency.

    results maps each case to parse_case's dict. Raises ValueError when no case
    gave a LOR latency or an unknown-output count.
    """
    failures = sum(1 for result in results.values() for check in result["checks"] if not check[1])
    unknown = [count for result in results.values() for _, count in result["unknown"]]
    periods = [value for result in results.values() for _, value in result["lor"]]
    if not unknown:
        raise ValueError("no case counted unknown outputs")
    if not periods:
        raise ValueError("no case measured a LOR latency")
    return {"failures": failures, "reset_unknown_outputs": sum(unknown), "lor_detect_periods": max(periods)}


def misses(results):
    """Every failed check as 'case name detail', in case order."""
    return [f"{case} {name} {detail}".rstrip()
            for case, result in results.items() for name, ok, detail in result["checks"] if not ok]
