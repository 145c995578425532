# ------------------------------------------------------------------------------
# __main__.py : command line for the gm/ID sweep
# ------------------------------------------------------------------------------
import argparse
import shutil
import sys
import time
from pathlib import Path

from .extract import table_rows, write_table
from .kit import CORNERS, DEFAULT_KIT, GmidError, header_files
from .sweep import DEVICES, MAX_JOBS, WIDTH_UM, sweep_all


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.gmid",
                                     description="Sweep SKY130 devices in ngspice into gm/ID tables.")
    parser.add_argument("--out", default="build/gmid", help="output folder")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit name under PDK_ROOT")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="device to sweep (repeat, default all)")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to sweep (repeat, default all)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"ngspice processes at once (at most {MAX_JOBS})")
    parser.add_argument("--tables", help="also copy the tables to this folder")
    args = parser.parse_args(argv)

    devices = args.device or list(DEVICES)
    corners = args.corner or list(CORNERS)
    out_dir = Path(args.out)
    started = time.monotonic()

    try:
        for corner in corners:
            header_files(corner, args.kit)
        results = sweep_all(args.jobs, out_dir, devices, corners, kit=args.kit)

        for (device, corner), points in results.items():
            rows = []
            for point, values in points.items():
                label = f"{device} {corner} L {point.length_um:g} VDS {point.vds_v:g}"
                rows += table_rows(point.length_um, point.vds_v, values, WIDTH_UM, label)
            table = write_table(out_dir / f"{device}_{corner}.csv", device, corner, rows, args.kit)
            if args.tables:
                Path(args.tables).mkdir(parents=True, exist_ok=True)
                shutil.copyfile(table, Path(args.tables) / table.name)
            print(f"wrote {table}")
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    print(f"{len(results)} tables in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
