"""Low-swing OR gate: network, footer and E stage, keeper, and an output stage on D and E."""

from .domino import FloorplanError


def lowswing(kit, sizing, name):
    raise FloorplanError(f"{name}: floorplan not drawn yet")
