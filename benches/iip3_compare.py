# ---------------------------------------------------------------------------
# iip3_compare.py    Model IIP3 against the two-tone transistor run
# ---------------------------------------------------------------------------
"""Prints, for each corner, the transistors' two-tone IIP3 at -30 dBm a tone
(twotone post.log) beside the model's IIP3 (model command.log), and their
difference, which must stay within 2 dB.

    python benches/iip3_compare.py build/iip3/spec/twotone build/iip3_model/spec/model tt ss_cold
"""

import re
import sys
from pathlib import Path

AGREEMENT_DB = 2.0


def figure(path, name):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"iip3_compare: {path} is missing")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise SystemExit(f"iip3_compare: {path} holds {len(found)} lines of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SystemExit(f"iip3_compare: {path}: {name} is not a number") from None


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    twotone, model, corners = argv[0], argv[1], argv[2:]
    worst = 0.0
    for corner in corners:
        transistors = figure(Path(twotone) / corner / "post.log", "iip3_m30_dbm")
        estimate = figure(Path(model) / corner / "command.log", "iip3_dbm")
        difference = estimate - transistors
        worst = max(worst, abs(difference))
        print(f"{corner}: transistors {transistors:.2f} dBm, model {estimate:.2f} dBm, "
              f"model less transistors {difference:+.2f} dB")
    print(f"worst difference {worst:.2f} dB, within {AGREEMENT_DB:g} dB: {'yes' if worst <= AGREEMENT_DB else 'no'}")
    return 0 if worst <= AGREEMENT_DB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
