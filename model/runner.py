# ==================================================================================================
# runner.py    ngspice runs of the block decks
# ==================================================================================================
import os
import re
import subprocess
from pathlib import Path

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ERROR    = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|doAnalyses: ", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def write_spiceinit(folder):
    """The kit's compact models, one thread, full precision in written numbers."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections of MOS and resistor models, and a seed."""
    text = Path(header).read_text()
    text = re.sub(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text, flags=re.MULTILINE)
    text = re.sub(r"^(\.lib\s+\S+cornerRES\.lib\s+res_\w+?)\s*$", r"\1_mismatch", text, flags=re.MULTILINE)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1 or text.count("_mismatch") != 3:
        raise SimulationError(f"{header}: cannot turn the corner's header into a mismatch header")
    return text


def run(folder, name, deck):
    """Run one deck in batch mode in the folder; its log is NAME.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        where = text[found.start():found.start() + 200].strip() if found else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {folder / name}.log")
