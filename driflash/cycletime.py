# ==============================================================================
# cycletime.py  CPU time of converter cycles in ngspice
# ==============================================================================

from __future__ import annotations

import argparse
import re
import subprocess

from driflash.converter import MAX_STEP, PERIOD, FIRST_EDGE, ROOT, Corner, write_deck

KIT_LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.cycletime")
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--workdir", default="build/cycletime")
    arguments = parser.parse_args()

    folder = (ROOT / arguments.workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {KIT_LIBRARY} tt\n.temp 27\n.param vdd=1.8\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    corner = Corner("tt", "tt", 1.8, 27.0, None, header, ROOT / "circuits/comparator_top.spice", folder)
    deck = write_deck(corner).read_text().replace("\n.end\n", "")
    stop = FIRST_EDGE + arguments.cycles * PERIOD
    deck += (f"\n.control\nset num_threads=1\nsave v(xadc.t8)\ntran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}\n"
             "rusage all\n.endc\n.end\n")
    path = folder / "cycletime.cir"
    path.write_text(deck)

    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "cycletime.log").write_text(text)
    analysis = re.search(r"Transient analysis time = (\S+)", text)
    loading = [float(value) for value in re.findall(r"(?:Netlist loading|Subckt and Param expansion|Netlist parsing) time = (\S+)", text)]
    if done.returncode or not analysis or len(loading) != 3:
        raise SystemExit(f"ngspice did not finish the run; see {folder / 'cycletime.log'}")
    seconds = float(analysis.group(1))
    print(f"cycles: {arguments.cycles}")
    print(f"load_s: {sum(loading):.1f}")
    print(f"transient_s: {seconds:.1f}")
    print(f"cycle_s: {seconds / (arguments.cycles + FIRST_EDGE / PERIOD):.2f}")


if __name__ == "__main__":
    main()
