import argparse
import sys
from pathlib import Path


from measure import post, runfolder
from measure.spicedata import MeasureError

REFERENCE_OHM = 100.0


def networks(folder):
    return post.state_networks(Path(folder))


def write(states, out, corner, source):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for state, network in enumerate(states):
        network.comments = "\n".join([
            f" onevane state {state} ({state * 360 / post.STATES:g} degrees of delay), corner {corner},"
            f" {REFERENCE_OHM:g} ohm differential ports",
            f" {source}",
        ])
        name = f"onevane_state{state:02d}"
        network.write_touchstone(name, dir=out, skrf_comment=False)
        paths.append(out / f"{name}.s2p")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.touchstone")
    parser.add_argument("--run", type=Path, required=True, help="output folder of the rf_stability run")
    parser.add_argument("--out", type=Path, default=Path("build/touchstone"))
    parser.add_argument("--config", type=Path, default=runfolder.CONFIG)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        states = networks(runfolder.bench_folder(options.run, "rf_stability", options.corner))
        source = f"{runfolder.command(options.run, 'rf_stability', options.config)}, {runfolder.view(options.run)}"
        paths = write(states, options.out, options.corner, source)
    except MeasureError as error:
        print(f"measure.touchstone: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(paths)} files, {paths[0].name} to {paths[-1].name}, in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
