import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_columns, startup_delay


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        ((supply, instant),) = read_columns(os.path.join(folder, "startup_instant.txt"), 2)
        wave = read_columns(os.path.join(folder, "startup_wave.txt"), 2)
        times = [row[0] for row in wave]
        values = [row[1] for row in wave]
        delay = startup_delay(times, values, supply / 2, instant)
    except (MeasureError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print(f"delay_us = {delay * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
