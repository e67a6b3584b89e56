import csv
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")


class CurveError(Exception):
    pass


def read_curve(path):
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"range", "vtune_v", "carrier_ghz", "amplitude_v"}:
        raise CurveError(f"{path}: not a model curve")
    curves = {}
    try:
        for row in rows:
            curves.setdefault(row["range"], []).append((float(row["vtune_v"]), float(row["carrier_ghz"])))
    except (TypeError, ValueError):
        raise CurveError(f"{path}: a value is not a number") from None
    return curves


def gains(points):
    # central differences, one-sided at the ends
    result = []
    for index in range(len(points)):
        before, after = points[max(index - 1, 0)], points[min(index + 1, len(points) - 1)]
        result.append(1e3 * (after[1] - before[1]) / (after[0] - before[0]))
    return result


def collect(run_folder, corners=CORNERS):
    rows = []
    for corner in corners:
        found = sorted(Path(run_folder).glob(f"{corner}_curve_step_*/curve.csv"))
        if len(found) != 1:
            raise CurveError(f"{run_folder}: {len(found)} curves for corner {corner}, one needed")
        for range_name, points in read_curve(found[0]).items():
            points.sort()
            for (vtune, carrier), gain in zip(points, gains(points)):
                rows.append((corner, range_name, vtune, carrier, gain))
    return rows


def main(run_folder, output):
    rows = collect(run_folder)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as handle:
        handle.write("corner,range,vtune_v,carrier_ghz,gain_mhz_per_v\n")
        for corner, range_name, vtune, carrier, gain in rows:
            handle.write(f"{corner},{range_name},{vtune:.3f},{carrier:.6f},{gain:.2f}\n")
    print(f"{output}: {len(rows)} points")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (CurveError, TypeError) as error:
        print(f"model curves: {error}", file=sys.stderr)
        sys.exit(1)
