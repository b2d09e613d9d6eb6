"""Touchstone files of the sign-off run's S-parameters: python -m orapa60.touchstone."""

import argparse
import sys
from pathlib import Path

from orapa60 import sparam

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "orapa60"
OUT = ROOT / "build" / "touchstone"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SOURCE = "extracted core, signoff run"


class RunFolderError(ValueError):
    pass


def check_run(run):
    if not (Path(run) / "spec").is_dir():
        raise RunFolderError(f"run folder {run} does not exist or holds no spec folder "
                             f"(make signoff writes it)")


def run_file(run, bench, corner, name):
    """Path of one result file of a bench at a corner, which must exist."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunFolderError(f"corner {corner} is missing from the {bench} bench: no folder {folder}")
    path = folder / name
    if not path.is_file():
        raise RunFolderError(f"corner {corner} of the {bench} bench has no {name}: missing {path}")
    return path


def read_networks(run, corners=CORNERS):
    """The nominal two-port of every corner, from spec/sparam/CORNER/sparam.raw."""
    check_run(run)
    return {corner: sparam.read_network(run_file(run, "sparam", corner, "sparam.raw"))
            for corner in corners}


def write(net, path, comment=""):
    """Write a two-port as a Touchstone 1.0 file in GHz, RI, referred to 50 ohm."""
    net = net.copy()
    net.frequency.unit = "GHz"
    net.comments = comment
    path = Path(path)
    net.write_touchstone(path.name, dir=path.parent, r_ref=sparam.Z0, form="ri")
    return path


def main(argv=None):
    options = argparse.ArgumentParser(prog="python -m orapa60.touchstone")
    options.add_argument("--run", type=Path, default=RUN, help="sign-off run folder")
    options.add_argument("--out", type=Path, default=OUT, help="folder for the .s2p files")
    args = options.parse_args(argv)

    # every corner is read before any file is written
    try:
        networks = read_networks(args.run)
    except (ValueError, OSError) as error:
        print(f"orapa60.touchstone: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for corner, net in networks.items():
        path = write(net, args.out / f"orapa60_{corner}.s2p",
                     f"orapa60 at {corner}, nominal emitter returns and lines, {SOURCE}")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
