# ----------------------------------------------------------------------
# ngspice_deck.py    Run a test deck in batch mode and read its figures
# ----------------------------------------------------------------------
import re
import subprocess

from test_loopbreak import ROOT


def run_ngspice(tmp_path, name, text, sourcepath=ROOT):
    """Write the deck into tmp_path, run it with includes found from
    sourcepath, and return its log and every "name = number" it printed."""
    (tmp_path / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{sourcepath}' )\n")
    deck = tmp_path / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    log = result.stdout + result.stderr
    values = {key: float(value) for key, value in
              re.findall(r"(?m)^\s*(\w+) = ([-+0-9.eE]+)\s*$", log)}
    return log, values
