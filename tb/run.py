#!/usr/bin/env python3
"""Test controller benches in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "bench": {
        "sources": ["tb/ctrl_bench.sv", "rtl/arcrest_ctrl.sv", "model/arcrest_model.sv"],
        "includes": ["model/corner_tt.svh", "model/corner_slow.svh", "model/corner_fast.svh"],
        "figure": "failures",
    },
    "reset": {
        "sources": ["tb/ctrl_reset.sv", "rtl/arcrest_ctrl.sv"],
        "includes": [],
        "figure": "unknown_outputs",
    },
}


class RunError(Exception):
    pass


def work_folder(name):
    """$SIGNOFF_DIR under signoff, else a folder of its own under build/."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "tb" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(name, bench, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    missing = [path for path in bench["sources"] + bench["includes"] if not (ROOT / path).is_file()]
    if missing:
        raise RunError(f"missing {', '.join(missing)}")

    image = folder / f"ctrl_{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(ROOT), "-o", str(image)]
    command += [str(ROOT / path) for path in bench["sources"]]
    print(f"compiling {' '.join(bench['sources'])}", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stdout.write(result.stdout + result.stderr)
        raise RunError(f"iverilog exited with {result.returncode}")
    return image


def simulate(image, figure, folder):
    """Run vvp, echo its lines as they come, and return the figure's value."""
    pattern = re.compile(rf"{figure} = (\d+)")
    found = []
    unreadable = []
    print(f"simulating {image.name}", flush=True)
    with open(folder / "sim.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            text = line.rstrip("\n")
            match = pattern.fullmatch(text)
            if match:
                found.append(int(match[1]))
            elif text.startswith(f"{figure} ") or text.startswith(f"{figure}="):
                unreadable.append(text)
            else:
                print(text, flush=True)
        returncode = process.wait()

    if returncode != 0:
        raise RunError(f"vvp exited with {returncode}")
    if unreadable:
        raise RunError(f"unreadable figure line '{unreadable[0]}'")
    if not found:
        raise RunError(f"the simulation ended without its line '{figure} = N'")
    if len(found) > 1:
        raise RunError(f"the simulation printed '{figure} = N' {len(found)} times")
    return found[0]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: run.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = sys.argv[1]
    bench = BENCHES[name]
    folder = work_folder(name)
    print(f"ctrl {name} in {folder}", flush=True)

    try:
        image = compile_bench(name, bench, folder)
        value = simulate(image, bench["figure"], folder)
    except (RunError, OSError) as error:
        print(f"error: ctrl {name}: {error}", flush=True)
        return 1

    print(f"{bench['figure']} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
