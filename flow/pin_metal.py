import pya

# source and target are set with klayout's -rd
METALS = (67, 68, 69, 70, 71, 72)  # li1, met1 to met5
PIN = 16
DRAWING = 20

layout = pya.Layout()
layout.read(source)

for metal in METALS:
    pin = layout.find_layer(metal, PIN)
    if pin is None:
        continue
    drawing = layout.layer(metal, DRAWING)
    for cell in layout.each_cell():
        cell.shapes(drawing).insert(cell.shapes(pin))

layout.write(target)
