"""Run by openroad -python: the vias in the signal wires of a routed database."""

import sys

import odb
from openroad import Design, Tech

# the Tech must outlive the Design
tech = Tech()
design = Design(tech)
design.readDb(sys.argv[1])
vias = 0
for net in design.getBlock().getNets():
    if net.getSigType() in ("POWER", "GROUND") or net.getWire() is None:
        continue
    decoder = odb.dbWireDecoder()
    decoder.begin(net.getWire())
    while (step := decoder.next()) != odb.dbWireDecoder.END_DECODE:
        vias += step in (odb.dbWireDecoder.VIA, odb.dbWireDecoder.TECH_VIA)
print(f"vias {vias}")
