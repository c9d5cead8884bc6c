# ----------------------------------------------------------------------------
# netlist.py   extracted subcircuit read and checked
# ----------------------------------------------------------------------------

from .logic import CharError


def subckt_ports(path, cell):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"{cell}: extracted netlist {path} is missing (run `signoff extract`)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{cell}: extracted netlist {path} cannot be read: {error}") from None

    # continuation lines join the card before them
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    ports = None
    inside = False
    devices = 0
    for number, card in enumerate(cards, 1):
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CharError(f"{path}: card {number}: .subckt without a name")
            if inside:
                raise CharError(f"{path}: subcircuit {cell} has no .ends")
            if words[1] == cell:
                if ports is not None:
                    raise CharError(f"{path}: subcircuit {cell} is defined twice")
                ports = words[2:]
                inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            devices += 1
    if ports is None:
        raise CharError(f"{path}: no subcircuit {cell}")
    if inside:
        raise CharError(f"{path}: subcircuit {cell} has no .ends")
    if devices == 0:
        raise CharError(f"{path}: subcircuit {cell} holds no transistor")
    return ports


def check_ports(path, cell, ports, expected):
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in expected):
        raise CharError(f"{path}: {cell} has ports {' '.join(ports)}, the library gives {' '.join(expected)}")
