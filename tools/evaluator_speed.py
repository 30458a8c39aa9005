"""Speed of the equations against signoff sim"""

import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scavolt import cells, evaluate  # noqa: E402

CALLS = 5
RUNS = 2
TARGET = 100


def main(cell="p10t"):
    cell = cells.named(cell)
    cells.description(cell)
    command = ["signoff", "sim", f"signoff/{cell}_sky130.toml", "hold", "read", "write", "standby", "--schematic",
               "--corner", "tt", "--samples", "0", "-j", "1", "--out", f"build/speed/{cell}"]

    # Time the equations after one warm-up call, which reads the fits
    evaluate.figures("sky130A", "tt", cell=cell)
    equations = []
    for count in range(1, CALLS + 1):
        start = time.perf_counter()
        evaluate.figures("sky130A", "tt", cell=cell)
        equations.append(time.perf_counter() - start)
        print(f"evaluator_speed: equations call {count} of {CALLS}: {equations[-1] * 1e3:.1f} ms", flush=True)

    # Time the same figures from ngspice on one core
    simulations = []
    for count in range(1, RUNS + 1):
        start = time.perf_counter()
        done = subprocess.run(command, cwd=cells.ROOT, capture_output=True, text=True)
        simulations.append(time.perf_counter() - start)
        if done.returncode:
            print(f"evaluator_speed: {' '.join(command)} failed (exit {done.returncode}):\n{done.stderr[-2000:]}",
                  file=sys.stderr)
            return 2
        print(f"evaluator_speed: signoff sim run {count} of {RUNS}: {simulations[-1]:.2f} s", flush=True)

    equation_time = sum(equations) / len(equations)
    simulation_time = sum(simulations) / len(simulations)
    ratio = simulation_time / equation_time
    print(f"evaluator_speed: {cell}, equations {equation_time * 1e3:.1f} ms, signoff sim {simulation_time:.2f} s, "
          f"ratio {ratio:.0f} (target at least {TARGET})")
    return 0 if ratio >= TARGET else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
