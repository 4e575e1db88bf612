import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, linearity, read_columns

MAIN_RANGE_UA = 10.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        points = [tuple(row) for row in read_columns(os.path.join(folder, "linearity_points.txt"), 2)]
        main_points = [point for point in points if point[0] <= MAIN_RANGE_UA * 1.001]
        if len(main_points) != 8 or len(points) != 10:
            raise MeasureError(f"expected 8 points to 10 uA and 10 in all, got {len(main_points)} and {len(points)}")
        slope, worst, _ = linearity(main_points)
        slope_20, worst_20, _ = linearity(points)
    except MeasureError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1
    print(f"fit_gain_mhz_per_ua = {slope:.6g}")
    print(f"error_pct = {abs(worst):.4g}")
    print(f"error_signed_pct = {worst:.4g}")
    print(f"error_20ua_pct = {abs(worst_20):.4g}")
    print(f"error_20ua_signed_pct = {worst_20:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
