"""Gate and diffusion area on each pin net, from the drawn layout, for the LEF's antenna data."""

from collections import defaultdict

import klayout.db as db

from gestep.errors import GestepError


def layer(layout, table, name):
    number, datatype = table.layers[name]
    return layout.layer(number, datatype)


def areas(layout, cell, table):
    """(gate area, diffusion area) in um2 by net name, from the devices that KLayout extracts from the drawing.

    A MOS gate is Activ under GatPoly; its source and drain are Activ beside it, p-type under pSD. A net's gate
    area is the W x L of every gate on it and its diffusion area the AS or AD of every source or drain on it.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    activ = l2n.make_polygon_layer(layer(layout, table, "Activ.drawing"), "activ")
    poly = l2n.make_polygon_layer(layer(layout, table, "GatPoly.drawing"), "poly")
    psd = l2n.make_polygon_layer(layer(layout, table, "pSD.drawing"), "psd")
    contact = l2n.make_polygon_layer(layer(layout, table, "Cont.drawing"), "contact")
    metal1 = l2n.make_polygon_layer(layer(layout, table, "Metal1.drawing"), "metal1")
    via1 = l2n.make_polygon_layer(layer(layout, table, "Via1.drawing"), "via1")
    metal2 = l2n.make_polygon_layer(layer(layout, table, "Metal2.drawing"), "metal2")
    text1 = l2n.make_text_layer(layer(layout, table, "Metal1.text"), "text1")
    text2 = l2n.make_text_layer(layer(layout, table, "Metal2.text"), "text2")

    gate = activ & poly
    diffusion = activ - poly
    pgate, ngate = gate & psd, gate - psd
    pdiffusion, ndiffusion = diffusion & psd, diffusion - psd
    l2n.register(pgate, "pgate")
    l2n.register(ngate, "ngate")
    l2n.register(pdiffusion, "pdiffusion")
    l2n.register(ndiffusion, "ndiffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiffusion, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiffusion, "G": ngate, "P": poly})

    for region in (pdiffusion, ndiffusion, poly, metal1, via1, metal2, contact):
        l2n.connect(region)
    for region in (pdiffusion, ndiffusion, poly):
        l2n.connect(region, contact)
    l2n.connect(contact, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, text1)
    l2n.connect(metal2, text2)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise GestepError(f"KLayout extracted no circuit {cell.name}")
    gates, diffusions = defaultdict(float), defaultdict(float)
    count = 0
    for device in circuit.each_device():
        count += 1
        width, length = device.parameter("W"), device.parameter("L")
        gates[net_name(device.net_for_terminal("G"))] += width * length
        diffusions[net_name(device.net_for_terminal("S"))] += device.parameter("AS")
        diffusions[net_name(device.net_for_terminal("D"))] += device.parameter("AD")
    return dict(gates), dict(diffusions), count


def net_name(net):
    return net.name if net is not None and net.name else None
