import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/decoder.sv", "bench/decoder_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
END_MARKER = re.compile(r"end of decoder_tb after \d+ checks")


class LogicError(Exception):
    pass


def figures(text):
    lines = [line.strip() for line in text.splitlines()]
    ends = [number for number, line in enumerate(lines) if END_MARKER.fullmatch(line)]
    if len(ends) != 1:
        raise LogicError("the bench did not reach its end" if not ends else "the end marker is printed more than once")

    found = {}
    for number, line in enumerate(lines):
        name = line.split("=")[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(r"\w+\s*=\s*(\d+)", line)
        if not match:
            raise LogicError(f"garbled figure line: {line}")
        if name in found:
            raise LogicError(f"{name} is printed more than once")
        if number > ends[0]:
            raise LogicError(f"{name} is printed after the end marker")
        found[name] = int(match.group(1))

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"no line for {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def work_folder(argv):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    if argv:
        return Path(argv[0])
    return None


def tool(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, **options)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None


def run(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "decoder_tb.vvp"

    compiled = tool(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in SOURCES]])
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed with exit code {compiled.returncode}\n{compiled.stderr.strip()}")

    simulated = tool(["vvp", "-n", str(image)], cwd=folder)
    (folder / "decoder_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp failed with exit code {simulated.returncode}\n{simulated.stderr.strip()}")

    # the bench's own lines go to stderr so that only the figures read as name = number
    for line in simulated.stdout.splitlines():
        if line.split("=")[0].strip() not in FIGURES:
            print(line, file=sys.stderr)
    return figures(simulated.stdout)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = work_folder(argv)
        if folder is None:
            with tempfile.TemporaryDirectory(prefix="logic_") as temporary:
                results = run(Path(temporary))
        else:
            results = run(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
