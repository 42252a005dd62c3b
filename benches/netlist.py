"""Reading subcircuits of a SPICE netlist."""

from model.conversion import MeasurementError


def subckt_lines(text, name):
    """Element lines of one .subckt, with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise MeasurementError(f"no complete subcircuit '{name}' in the netlist")
