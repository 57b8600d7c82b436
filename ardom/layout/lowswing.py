"""Low-swing OR gate: network, footer and E stage, keeper, and an output inverter on E."""

from .domino import FloorplanError


def lowswing(kit, sizing, name):
    raise FloorplanError(f"{name}: floorplan not drawn yet")
