"""Keeper bias cell: the leakage replica and its mirror, KBIAS decoupling and the VREF source."""

from .domino import FloorplanError


def bias(kit, sizing, name):
    raise FloorplanError(f"{name}: floorplan not drawn yet")
