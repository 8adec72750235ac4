"""HTAP_1: ntap and ptap rings for row ends and gaps."""

from wolmark.schematic import Cell

CELL = Cell(
    name="HTAP_1",
    ports=[("VDD", "power"), ("VSS", "ground")],
    note="no devices; the rings tie NWell to VDD and the substrate to VSS",
    not_receiver="no signal pins",
)
