import os
import re
import subprocess

PRINTED = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)", re.MULTILINE)


def run_own(kit, deck, folder, wanted):
    """Values that a deck of the tests' own prints as name = number, run alone in `folder` with
    one thread. Each name in `wanted` must be printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "own.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "own.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, **kit.env()}).stdout
    values = {name: float(value) for name, value in PRINTED.findall(output)}
    missing = [name for name in wanted if name not in values]
    assert not missing, f"{missing} not printed: {output[-2000:]}"
    return values
