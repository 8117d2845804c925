import re
import shlex
import tomllib
from pathlib import Path

from measure.spicedata import MeasureError

SAMPLE = re.compile(r"(\w+)_sample_(\d+)")
CONFIG = Path("signoff/onevane.toml")


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so {run} holds no {bench} run at {corner}")
    return folder


def corners(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so {run} holds no {bench} run")
    names = sorted(path.name for path in folder.iterdir() if path.is_dir())
    nominal = [name for name in names if not SAMPLE.fullmatch(name)]
    if not nominal:
        raise MeasureError(f"{folder}: no corner folders")
    return nominal


def samples(run, bench, corner):
    numbers = []
    for path in (Path(run) / "spec" / bench).glob(f"{corner}_sample_*"):
        match = SAMPLE.fullmatch(path.name)
        if path.is_dir() and match and match[1] == corner:
            numbers.append(int(match[2]))
    return sorted(numbers)


def view(run):
    folder = Path(run) / "netlists"
    netlists = sorted(folder.glob("*.spice"))
    if not netlists:
        raise MeasureError(f"{folder}: no netlists, so it is unknown which cells were extracted")

    # signoff names a cell's schematic netlist CELL.schematic.spice and its extracted one CELL.spice
    extracted = [path.stem for path in netlists if not path.name.endswith(".schematic.spice")]
    if not extracted:
        return "schematic"
    if len(extracted) == len(netlists):
        return "extracted"
    if extracted == ["vga_array"]:
        return "extracted array, rest schematic"
    return f"extracted {', '.join(extracted)}, rest schematic"


def command(run, bench, config=CONFIG):
    found = corners(run, bench)
    count = max(len(samples(run, bench, corner)) for corner in found)
    words = ["signoff sim", str(config), bench, "--corner", ",".join(found), "--samples", str(count)]
    if view(run) == "schematic":
        words.append("--schematic")
    words += ["--out", str(run)]
    return " ".join(words)


def load_config(config=CONFIG):
    path = Path(config)
    try:
        with path.open("rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def post_arguments(config, bench, module="measure.post"):
    """The arguments of a bench's post step, which must run the given module."""
    settings = load_config(config)
    entries = [entry for entry in settings.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise MeasureError(f"{config}: {len(entries)} benches named {bench}, where one is needed")
    words = shlex.split(entries[0].get("post", ""))
    # measure.post takes the bench's name first
    command = ["python3", "-m", module] + ([bench] if module == "measure.post" else [])
    if words[:len(command)] != command:
        raise MeasureError(f"{config}: the post of bench {bench} is not '{' '.join(command)} ...'")
    return words[3:]


def limit(config, row, bound="max"):
    settings = load_config(config)
    if "include" not in settings:
        raise MeasureError(f"{config}: no include naming the limits")
    limits = load_config(Path(settings["include"]))
    entries = [entry for entry in limits.get("spec", []) if entry.get("name") == row]
    if len(entries) != 1 or bound not in entries[0]:
        raise MeasureError(f"{settings['include']}: no row {row} with a {bound}")
    return float(entries[0][bound])
