import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_cases  # noqa: E402
from logic_cases import CaseError  # noqa: E402

USAGE = "usage: python3 benches/logic.py [WORKDIR]"


def reset_figures(found):
    """unknown_outputs and reset_value_err of the reset case, each a count."""
    figures = {name: logic_cases.number(found, name, "reset") for name in ("unknown_outputs", "reset_value_err")}
    if figures["unknown_outputs"] > 61:
        raise CaseError(f"case reset: {figures['unknown_outputs']} unknown bits, but bp_top has 61 outputs")
    return figures


def main(argv, testbench=None):
    if len(argv) > 1:
        print(USAGE, file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as tmp:
        workdir = Path(argv[0]) if argv else Path(tmp)
        try:
            workdir.mkdir(parents=True, exist_ok=True)
            vvp = logic_cases.compile_tb(workdir, testbench)
            found = reset_figures(logic_cases.run_case(vvp, "reset"))
        except (CaseError, OSError, subprocess.SubprocessError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
