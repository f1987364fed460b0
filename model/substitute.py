import re

from model.measure import MeasureError


def on_model(deck, card="params.spice", osdi="ulutia_tia.osdi"):
    """A deck of ulutia instances with each one replaced by the fitted Verilog-A model."""
    lines = []
    for line in deck.splitlines():
        if re.match(r"\.include \$ROOT/design/", line):
            continue
        m = re.fullmatch(r"x(\w+)((?:\s+\w+){7})\s+ulutia", line.strip())
        lines.append(f"n{m.group(1)}{m.group(2)} ulutia_fit" if m else line)
        if line.strip() == ".control":
            lines.append(f"pre_osdi {osdi}")
        if line.startswith("* ") and len(lines) == 1:
            lines.append(f".include {card}")
    if not any(line.startswith("n") for line in lines):
        raise MeasureError("no ulutia instance to replace")
    if not any(line.startswith("pre_osdi") for line in lines):
        raise MeasureError("no .control block to load the model in")
    return "\n".join(lines) + "\n"
