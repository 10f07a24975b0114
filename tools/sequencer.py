import argparse
import os
import re
import shutil
import subprocess
import sys

SEQUENCER = "rtl/almos_sequencer.sv"
MODEL = "model/almos.sv"
BENCH = "benches/sequencer_tb.sv"
RESET_TEST = "benches/sequencer_reset.sv"


class BenchError(Exception):
    pass


def parse_count(output, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(sources, work, name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} not found")

    image = os.path.join(work, f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout + run.stderr


def echo(output, name):
    for line in output.splitlines():
        if not line.startswith(name):
            print(f"  {line}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)

    try:
        output = simulate([BENCH, SEQUENCER, args.model], args.work, "sequencer_tb")
        echo(output, "failures")
        failures = parse_count(output, "failures")

        output = simulate([RESET_TEST, SEQUENCER], args.work, "sequencer_reset")
        echo(output, "reset_unknowns")
        unknowns = parse_count(output, "reset_unknowns")
    except BenchError as error:
        print(f"error: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
