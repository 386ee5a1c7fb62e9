"""Types out the rows of a wake-up table in doc/wake_mismatch.rst from the
post.log of every sample of a make wake-mismatch run.

    python3 scripts/wake_mismatch_table.py build/wake_mismatch/slow_cold slow_cold
"""
import glob
import os
import re
import sys


def figures(folder):
    values = {}
    path = os.path.join(folder, "post.log")
    if not os.path.exists(path):
        return values, "no post.log"
    last = ""
    for line in open(path):
        line = line.strip()
        if line:
            last = line
        match = re.match(r"(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values, last


def sample(folder):
    match = re.search(r"sample_(\d+)$", folder)
    return int(match.group(1)) if match else 0


def main(base, corner):
    folders = glob.glob(f"{base}/spec/wake/{corner}_ramp_1u_vdd_3.0*")
    if not folders:
        sys.exit(f"no wake runs for {corner} under {base}")
    for folder in sorted(folders, key=sample):
        number = sample(folder)
        values, last = figures(folder)
        if "wake_us" in values:
            cells = [f"{float(values['wake_us']):.2f}",
                     f"{float(values['ready_error_pct']):.4f}",
                     f"{float(values['kick_us']):.2f}",
                     f"{float(values['settle_us']):.2f}",
                     f"{float(values['win_us']):.2f}"]
        else:
            reason = "READY low at the end" if "READY is low" in last else last[:60]
            cells = ["failed: " + reason, "", "", "", ""]
        print(f"   * - {'none' if number == 0 else number}")
        for cell in cells:
            print(f"     - {cell}" if cell else "     -")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: wake_mismatch_table.py RUN_FOLDER CORNER")
    main(sys.argv[1], sys.argv[2])
