"""The start-up bench over fixed-seed mismatch samples, outside CI.

usage: python3 benches/startup_mismatch.py SIGNOFF_BUILD OUT CORNER [CORNER ...]

Each sample reruns benches/startup.py with the header and netlist that signoff wrote for the
start-up bench at that corner, its model libraries switched to the kit's mismatch sections and
its seed set to the sample's number, as signoff does for the step bench's samples."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kutla import measure, post  # noqa: E402

SEEDS = range(1, 9)
FIGURES = ("startup_low_us", "startup_high_us", "cm_error_mv", "tail1_ua", "tail2_ua")
END_STATE = ("cm_error_mv", "tail1_ua", "tail2_ua")
MISMATCH_LIBS = re.compile(r"^(\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+)\s*$", re.M)


def sample_header(header, seed):
    text = MISMATCH_LIBS.sub(r"\1_mismatch", header)
    text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise SystemExit("the header holds no single .option seed line")
    return text


def parameter(header, pattern):
    found = re.search(pattern, header, re.M)
    if not found:
        raise SystemExit(f"the header gives no {pattern}")
    return found.group(1)


def end_state(folder, vdd):
    """Where a sample ends when the bench finds no start-up: the worst steady output common mode
    against VCM over both runs and both integrators, and the tail currents at the end of the first."""
    worst, tails = 0.0, None
    for name in post.STARTUP_RUNS:
        data = post.read_wrdata(str(folder / f"startup_{name}.dat"), post.COLUMNS["startup"])
        worst = max(worst, *(abs(value) for value in post.steady_common_modes(data, vdd).values()))
        tails = tails or (data["tail1"][-1], data["tail2"][-1])
    return {"cm_error_mv": worst * 1e3, "tail1_ua": tails[0] * 1e6, "tail2_ua": tails[1] * 1e6}


def run(source, out, seed):
    header = (source / "header.spice").read_text()
    folder = out / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sample_header(header, seed))
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(source / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=parameter(header, r"^\.param vdd=(\S+)"),
               SIGNOFF_TEMP=parameter(header, r"^\.temp (\S+)"))
    result = subprocess.run([sys.executable, "benches/startup.py"], env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    printed = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        printed.setdefault(name, []).append(float(value))
    if result.returncode == 0 and all(name in printed for name in FIGURES):
        return seed, {name: max(printed[name], key=abs) for name in FIGURES}
    try:
        return seed, {"ended": end_state(folder, float(env["SIGNOFF_VDD"]))}
    except (OSError, ValueError, KeyError, measure.MeasurementError):
        return seed, None


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__.splitlines()[2])
    build, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    failed = False
    for corner in sys.argv[3:]:
        source = build / "spec" / "startup" / corner
        if not (source / "header.spice").is_file():
            raise SystemExit(f"no start-up run at {corner} in {build}")
        with ThreadPoolExecutor(max_workers=8) as pool:
            results = list(pool.map(lambda seed: run(source, out / corner, seed), SEEDS))
        print(f"{corner}: seed " + " ".join(FIGURES))
        for seed, figures in results:
            log = out / corner / f"seed_{seed}" / "command.log"
            if figures is None:
                failed = True
                print(f"{corner}: {seed} failed, see {log}")
            elif "ended" in figures:
                ended = figures["ended"]
                print(f"{corner}: {seed} not started by the bench's criteria ({log}); ended with "
                      + " ".join(f"{name} {ended[name]:.3f}" for name in END_STATE))
            else:
                print(f"{corner}: {seed} " + " ".join(f"{figures[name]:.3f}" for name in FIGURES))
        good = [figures for _, figures in results if figures and "ended" not in figures]
        if good:
            print(f"{corner}: worst cm_error_mv {max(f['cm_error_mv'] for f in good):.3f}, "
                  f"longest start-up {max(max(f['startup_low_us'], f['startup_high_us']) for f in good):.2f} us")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
