"""Probe for case R-3: how late Q comes when SLEEP_B's high pulse barely writes D (inputisolatch_1, 0.40 V, 2 fF).

Run from the project's root: .venv/bin/python doc/probes/latch_pulse_width.py. It writes its deck to
build/probes/latch/ and prints Q's level at the end and the SLEEP_B to Q delay for each pulse width.
The edges are 1 us ramps, not the library's driver waveform, because only the trend is wanted.
"""
import re
import subprocess
from pathlib import Path

import numpy as np

from brinkliberty.kit import Kit

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
VDD, EDGE, PULSE_AT = 0.4, 1e-6, 600e-6


def deck(kit, netlist, widths, level):
    lines = ["* latch pulse width probe", *kit.model_lines("tt"), netlist, ".option gmin=1e-15 method=gear", ".temp 25",
             f"vvpwr vpwr 0 {VDD}", f"vvpb vpb 0 {VDD}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             # D starts at the other level while SLEEP_B is high; SLEEP_B falls at 200 us, D moves at 300 us
             f"vd d 0 pwl(0 {VDD * (1 - level)} 300u {VDD * (1 - level)} {300e-6 + EDGE} {VDD * level})",
             f"vs sleep_b 0 pwl(0 {VDD} 200u {VDD} {200e-6 + EDGE} 0)",
             f"x1 d sleep_b vgnd vnb vpb vpwr q {CELL}", "cq q 0 2f", ".control", "set num_threads=1"]
    for n, width in enumerate(widths):
        stop = PULSE_AT + width + 2e-3
        lines += [f"alter @vs[pwl] = [ 0 {VDD} 200e-6 {VDD} {200e-6 + EDGE} 0 {PULSE_AT} 0 {PULSE_AT + EDGE} {VDD} "
                  f"{PULSE_AT + EDGE + width} {VDD} {PULSE_AT + 2 * EDGE + width} 0 ]",
                  f"tran {stop / 2000:.4e} {stop:.4e}",
                  f"meas tran ts when v(sleep_b)={VDD / 2} rise=1",
                  f"meas tran tq when v(q)={VDD / 2} {'rise' if level else 'fall'}=1",
                  f"meas tran qend find v(q) at={0.999 * stop:.4e}",
                  f'echo "@ {n} ts = $&ts"', f'echo "@ {n} tq = $&tq"', f'echo "@ {n} qend = $&qend"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main():
    kit = Kit()
    text = kit.spice.read_text()
    netlist = re.search(rf"^\.subckt {CELL} .*?^\.ends", text, re.M | re.S).group(0)
    folder = Path("build/probes/latch")
    folder.mkdir(parents=True, exist_ok=True)
    widths = list(np.geomspace(0.3e-6, 300e-6, 40))
    for level in (1, 0):
        (folder / "deck.sp").write_text(deck(kit, netlist, widths, level))
        out = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=folder).stdout
        found = {}
        for n, name, value in re.findall(r"^@ (\d+) (\w+) = ?(\S*)", out, re.M):
            found.setdefault(int(n), {})[name] = float(value) if value else None
        print(f"D = {level}")
        for n, width in enumerate(widths):
            row = found.get(n, {})
            delay = row["tq"] - row["ts"] if row.get("tq") and row.get("ts") else None
            shown = f"{delay * 1e6:9.3f} us" if delay else "    no edge"
            print(f"  width {width * 1e6:8.3f} us  Q at end {row.get('qend')}  SLEEP_B to Q {shown}")


if __name__ == "__main__":
    main()
