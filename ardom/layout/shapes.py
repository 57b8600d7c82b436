"""One list of shapes per cell, from which the GDS and the LEF are both written."""

import datetime
from dataclasses import dataclass, field

import gdstk


# fixed GDS time stamp, so that two runs give equal files
_EPOCH = datetime.datetime(2000, 1, 1)


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass
class Cell:
    kit: object
    name: str
    width: int = 0
    height: int = 0
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.kit.layer(layer)
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x0 == x1 or y0 == y1:
            raise ValueError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        grid = self.kit.rule("grid")
        for value in (x0, y0, x1, y1):
            if value % grid:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the {grid} nm grid")
        shape = Shape(layer, x0, y0, x1, y1, net)
        self.shapes.append(shape)
        return shape

    def label(self, layer, x, y, text):
        self.kit.layer(layer)
        self.labels.append((layer, int(x), int(y), text))

    def port(self, name, direction, use="SIGNAL"):
        if any(port.name == name for port in self.ports):
            raise ValueError(f"{self.name}: port {name} given twice")
        self.ports.append(Port(name, direction, use))

    def on(self, layer, net=None):
        return [s for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for shape in sorted(self.shapes, key=_order):
            layer, datatype = self.kit.layer(shape.layer)
            top.add(gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000),
                                    (shape.x1 / 1000, shape.y1 / 1000),
                                    layer=layer, datatype=datatype))
        for layer_name, x, y, text in self.labels:
            layer, texttype = self.kit.layer(layer_name)
            top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
        library.write_gds(str(path), timestamp=_EPOCH)


def _order(shape):
    return (shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net or "")
