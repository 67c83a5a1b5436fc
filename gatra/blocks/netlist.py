"""Helpers shared by the blocks' netlist descriptions: {device: (generator, arguments, {tile port: net})}."""
from gatra.tile import Tile, cached


def nets(devices):
    """{net: [(device, tile port)]}, in the order of devices."""
    found = {}
    for name, (_, _, pins) in devices.items():
        for port, net in pins.items():
            found.setdefault(net, []).append((name, port))
    return found


def tiles(devices, layout=None, overrides=None):
    """{device: Tile} for every device of the description, drawn into layout."""
    made = {}
    for name, (generator, arguments, pins) in devices.items():
        arguments = dict(arguments, **(overrides or {}).get(name, {}))
        tile = generator(layout=layout, **arguments)
        missing, extra = set(tile.ports) - set(pins), set(pins) - set(tile.ports)
        if missing or extra:
            raise ValueError(f"device {name}: ports {sorted(tile.ports)} against nets for {sorted(pins)}")
        made[name] = tile
    return made


def subcircuit(name, ports, devices, made):
    """The schematic subcircuit of a block from its description."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device, (_, _, pins) in devices.items():
        tile = made[device]
        lines.append(f"X{device} {' '.join(pins[port] for port in tile.ports)} {tile.name}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def schematic(name, ports, devices, layout=None, overrides=None):
    """A block as a tile that holds its devices and subcircuit but no layout of its own."""
    def build(layout, cell):
        made = tiles(devices, layout, overrides)
        top = Tile(cell, layout, list(ports), subcircuit(name, ports, devices, made))
        for device, tile in made.items():
            top.place(tile, 0, 0, name=device)
        return top

    return cached(layout, name, build)
