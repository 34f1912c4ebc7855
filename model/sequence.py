import re
from pathlib import Path

from model.loop import ModelError

CONTROLLER = Path(__file__).resolve().parent.parent / "logic" / "controller.sv"

# the write's own edge loads the preset timer, and the open and float states each
# leave one edge after their timer reaches zero
STATE_EDGES = 2


def parameter(text, name, path):
    found = re.search(rf"parameter int {name} = (\d+)", text)
    if not found:
        raise ModelError(f"no parameter {name} in {path}")
    return int(found.group(1))


def closure_cycles(path=CONTROLLER):
    """Reference cycles from the ratio write's clock edge to the edge on which restart falls."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the controller source: {error}") from error
    return parameter(text, "PRESET_CYCLES", path) + parameter(text, "FLOAT_CYCLES", path) + STATE_EDGES
