"""Sequencer benches in Icarus: python3 -m corspin.sequencer [--out DIR]."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SequencerError(RuntimeError):
    pass


# bench, its own sources, the counts it prints, whether it drives the model
BENCHES = [
    ("sequencer_tb", ["tb/sequencer_tb.sv"], ["failures"], True),
    ("reset_tb", ["tb/reset_tb.sv"], ["unknown_outputs", "reset_level_errors"], False),
]

FIGURE = re.compile(r"^(\w+) = (.*)$")


def read_log(path, figure, bench):
    """Count that a bench printed as 'figure = N', from a log that reached its end line."""
    path = Path(path)
    if not path.is_file():
        raise SequencerError(f"log {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if f"{bench} end" not in (line.strip() for line in lines):
        raise SequencerError(f"log {path} stops before the end of {bench}")
    values = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) == figure:
            if not re.fullmatch(r"\d+", match.group(2).strip()):
                raise SequencerError(f"log {path} has an unreadable {figure}: {match.group(2)[:40]}")
            values.append(int(match.group(2)))
    if len(values) != 1:
        raise SequencerError(f"log {path} gives {figure} {len(values)} times, not once")
    return values[0]


def run_bench(bench, sources, out, logname=None):
    """Compile the bench into out, run it and return the path of its log."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{bench}.vvp"
    log = out / (logname or f"{bench}.log")
    for stale in (image, log):
        stale.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True,
    )
    (out / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise SequencerError(f"{bench} does not compile:\n{compiled.stderr.strip()[-2000:]}")

    with open(log, "w") as handle:
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=handle, stderr=subprocess.STDOUT,
                             cwd=out)
    if ran.returncode != 0:
        raise SequencerError(f"{bench} exits with {ran.returncode}, see {log}")
    return log


def run(out, rtl, model):
    """Both benches; the figures as a dict."""
    figures = {}
    for bench, own, names, needs_model in BENCHES:
        sources = [ROOT / name for name in own] + [rtl]
        if needs_model:
            sources.append(model)
        for source in sources:
            if not Path(source).is_file():
                raise SequencerError(f"source {source} is missing")
        log = run_bench(bench, sources, out)
        for figure in names:
            figures[figure] = read_log(log, figure, bench)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl/spin_sequencer.sv"))
    parser.add_argument("--model", default=str(ROOT / "model/frontend_model.sv"))
    args = parser.parse_args(argv)
    if not args.out:
        print("error: no run folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = run(args.out, Path(args.rtl), Path(args.model))
    except (SequencerError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
