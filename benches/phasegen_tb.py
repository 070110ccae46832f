import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
TESTBENCH = ROOT / "benches" / "phasegen_tb.sv"
RTL = ROOT / "rtl" / "phasegen.sv"
CELL_MODEL_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")  # the cells need the kit's UDPs
FIGURES = ("failures", "checks")


class BenchError(Exception):
    pass


def parse_summary(text):
    """Failures and checks from the testbench's output, each on exactly one line."""
    figures = {}
    for name in FIGURES:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"the testbench printed no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"the testbench printed {len(lines)} '{name}' lines")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"garbled line from the testbench: {lines[0]!r}")
        figures[name] = int(match.group(1))

    if figures["checks"] == 0:
        raise BenchError("the testbench made no checks")
    return figures["failures"], figures["checks"]


def sources(netlist):
    if netlist is None:
        return [TESTBENCH, RTL]

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the cell models cannot be found")
    models = [pathlib.Path(pdk_root) / CELL_MODEL_DIR / name for name in CELL_MODELS]
    files = [TESTBENCH, pathlib.Path(netlist).absolute(), *models]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing: {', '.join(missing)}")
    return files


def simulate(files, folder, name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.iverilog.log"
    run_log = folder / f"{name}.log"

    # COMPILE
    command = ["iverilog", "-g2012", "-s", "phasegen_tb", "-o", str(image), *map(str, files)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}, see {compile_log}")

    # RUN
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    run_log.write_text(run.stdout + run.stderr)
    failures, checks = parse_summary(run.stdout)

    # The testbench ends in $fatal when a check failed, so any other exit status means
    # that vvp itself broke.
    if (run.returncode == 0) != (failures == 0):
        raise BenchError(f"vvp exited with {run.returncode} after failures = {failures}, see {run_log}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return failures, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking testbench of the phase generator in Icarus.")
    parser.add_argument("folder", nargs="?", help="work folder, $SIGNOFF_DIR when omitted")
    parser.add_argument("--netlist", help="gate-level netlist of phasegen, simulated with the kit's cell models")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phasegen_tb: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    name = "phasegen_tb" if args.netlist is None else "phasegen_tb_gate"
    try:
        failures, checks = simulate(sources(args.netlist), pathlib.Path(folder).absolute(), name)
    except BenchError as error:
        print(f"phasegen_tb: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
