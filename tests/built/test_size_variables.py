"""Runs after `efmir build`: every mirrored pair of devices of a latch type is one sizing variable."""

import re
from pathlib import Path

import pytest

from efmir import size_table
from efmir.cells import CELLS

ROOT = Path(__file__).parent.parent.parent
DEVICE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__\w+", re.MULTILINE)


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell.mirrored], ids=lambda cell: cell.name)
def test_mirror_images_share_an_entry(cell):
    image = {}
    for first, second in cell.mirrored:
        image[first.lower()], image[second.lower()] = second.lower(), first.lower()
    devices = {}
    for name, drain, gate, source, bulk in DEVICE.findall((ROOT / "build" / "schematic" / f"{cell.full_name}.spice").read_text()):
        devices[name] = tuple(net.lower() for net in (drain, gate, source, bulk))
    entry_of = {device: entry.name for entry in size_table.read_table(ROOT / cell.folder / "sizes.toml")
                for device in entry.devices}
    assert set(entry_of) == set(devices)

    def key(nets):
        drain, gate, source, bulk = nets
        return gate, bulk, tuple(sorted((drain, source)))

    by_terminals = {key(nets): name for name, nets in devices.items()}
    for name, nets in devices.items():
        mirror = by_terminals[key(tuple(image.get(net, net) for net in nets))]
        assert entry_of[mirror] == entry_of[name], f"{name} and its mirror {mirror}"
