import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "agedlib" / "peer" / "pyspice"))
import pyspice_adapter  # noqa: E402

# run with the venv's python: build/peer/venv/bin/python tests/record_pyspice_meas.py DECK OUT
pyspice_adapter.install()
from PySpice.Spice.NgSpice.Shared import NgSpiceShared  # noqa: E402

ngspice = NgSpiceShared.new_instance()
ngspice.load_circuit(Path(sys.argv[1]).read_text())
ngspice.transcript = []
try:
    ngspice.run()
except Exception as error:
    print("raised", type(error).__name__, error, file=sys.stderr)
Path(sys.argv[2]).write_text("\n".join(ngspice.transcript) + "\n")
