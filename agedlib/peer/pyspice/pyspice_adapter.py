import logging
import re

HEADER = "Measurements for"
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)")
DECLARED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)


class MeasurementError(Exception):
    pass


def split(message):
    """The shared ngspice library sends every line with its stream name in front."""
    stream, _, content = message.partition(" ")
    return stream, content.strip()


def is_note(message):
    stream, content = split(message)
    return stream == "stderr" and content.startswith("Note:")


def declared(deck):
    return [name.lower() for name in DECLARED.findall(deck)]


def measurements(transcript, names):
    """Values of the named .meas results that ngspice printed after its 'Measurements for' line."""
    found, inside = {}, False
    for message in transcript.splitlines():
        stream, line = split(message)
        if "failed" in line and (inside or line.lower().startswith(".meas")):
            raise MeasurementError(f"ngspice: {line}")
        if stream != "stdout":
            continue
        if line.startswith(HEADER):
            inside = True
            continue
        match = RESULT.match(line) if inside else None
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"no number in ngspice's line '{line}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no value for {', '.join(missing)}")
    return found


# patches

def install(shared=None, simulation=None, waveform=None):
    """Patches PySpice 1.5 in place, before any ngspice instance is made."""
    if shared is None:
        from PySpice.Probe import WaveForm as waveform
        from PySpice.Spice.NgSpice import Shared as shared
        from PySpice.Spice.NgSpice import Simulation as simulation
    engine = shared.NgSpiceShared
    simulator = simulation.NgSpiceSharedCircuitSimulator
    analysis = waveform.Analysis
    send_char, run, get_item = engine._send_char, simulator._run, analysis._get_item

    # PySpice fails a command on any standard-error line but a warning, so the notes that
    # ngspice writes while it steps gmin are logged and kept out of the error flag
    def send_char_noting(message_c, ngspice_id, user_data):
        self = shared.ffi.from_handle(user_data)
        message = shared.ffi_string_utf8(message_c)
        self.__dict__.setdefault("transcript", []).append(message)
        if not is_note(message):
            return send_char(message_c, ngspice_id, user_data)
        self._stderr.append(split(message)[1])

        # looked up at each note, because CharLib's logging set-up disables every logger that
        # exists before it
        logging.getLogger("pyspice_adapter").warning("ngspice: %s", split(message)[1])
        return self.send_char(message, ngspice_id)

    def run_measuring(self, analysis_method, *args, **kwargs):
        self._ngspice_shared.transcript = []
        found = run(self, analysis_method, *args, **kwargs)
        found.measurements = measurements("\n".join(self._ngspice_shared.transcript),
                                          declared(str(self)))
        return found

    def get_item_or_measurement(self, name):
        try:
            return get_item(self, name)
        except IndexError:
            values = self.__dict__.get("measurements", {})
            if name not in values:
                raise
            return values[name]

    engine._send_char = staticmethod(send_char_noting)
    simulator._run = run_measuring
    analysis._get_item = get_item_or_measurement
