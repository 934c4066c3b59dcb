import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nuxio.draw import filler  # noqa: E402


def build():
    return filler("FILL4", 4)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/FILL4.gds")
