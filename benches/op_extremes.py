import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dorsaltaprx import operating_point  # noqa: E402

POINTS = {label: f"op_{label}.txt" for label in ("full_clock_high", "full_clock_low", "short_clock_high", "short_clock_low")}


def read(folder, name):
    path = folder / name
    if not path.is_file():
        sys.exit(f"op_extremes: {path} is missing; the op deck did not write it")
    return path.read_text(errors="replace")


def main():
    if "SIGNOFF_DIR" not in os.environ and len(sys.argv) < 2:
        sys.exit("op_extremes: give the run folder as an argument or in SIGNOFF_DIR")
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        hbts, mos, high_voltage = operating_point.read_listing(read(folder, "op_listing.txt"))
        results = {label: operating_point.extremes(hbts, mos, operating_point.read_values(read(folder, name)))
                   for label, name in POINTS.items()}
        worst = operating_point.combine(results)
    except operating_point.OperatingPointError as error:
        sys.exit(f"op_extremes: {error}")

    # Figures go out as "name = number" lines, the devices behind them as plain notes.
    for label, result in results.items():
        print(f"hbt_vce_max_{label}_v = {result.vce_max:.4f}")
        print(f"hbt_vce_min_{label}_v = {result.vce_min:.4f}")
        print(f"lv_mos_max_{label}_v = {result.mos_max:.4f}")
    print(f"hbt_vce_max_v = {worst.vce_max:.4f}")
    print(f"hbt_vce_min_v = {worst.vce_min:.4f}")
    print(f"lv_mos_max_v = {worst.mos_max:.4f}")
    print(f"hbt_count = {worst.hbt_count}")
    print(f"mos_count = {worst.mos_count}")
    print(f"hv_mos_count = {len(high_voltage)}")
    print(f"highest Vce in {worst.vce_max_device}")
    print(f"lowest Vce above {operating_point.CURRENT_THRESHOLD * 1e6:g} uA in {worst.vce_min_device}")
    print(f"highest LV MOS terminal pair in {worst.mos_max_device}")


if __name__ == "__main__":
    main()
