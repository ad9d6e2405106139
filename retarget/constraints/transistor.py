"""Transistor sizes from the settings table (TECHMIG 2.5)."""


def generate(cell, graph, context):
    axis = graph.axis
    for device in cell.transistors:
        if device.length_axis == axis:
            low, high = device.length_edges
            graph.equal(low, high, device.length, "transistor", f"{device.name} L")
        else:
            low, high = device.width_edges
            graph.equal(low, high, device.width, "transistor", f"{device.name} W")
