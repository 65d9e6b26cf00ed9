import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lm import model_params  # noqa: E402

if __name__ == "__main__":
    sys.exit(model_params.main(sys.argv[1:]))
