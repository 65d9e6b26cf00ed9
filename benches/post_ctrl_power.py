import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lm import ctrl_checks, post  # noqa: E402


def figures(folder, vdd):
    results, failures, findings = ctrl_checks.figures(folder, vdd)
    for finding in findings:
        print(f"post_ctrl_power: {finding}", file=sys.stderr)
    return results, failures


if __name__ == "__main__":
    sys.exit(post.main("post_ctrl_power", figures))
