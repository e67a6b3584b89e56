# python, because klayout runs the kit's pcells only from python or ruby scripts
# klayout -zz -r pcell.py -rd device=npn13G2 -rd name=CELL -rd params="Nx=4 le=0.9u"
import pya

values = {}
for item in params.split():
    key, value = item.split("=", 1)
    values[key] = int(value) if value.isdigit() else value

layout = pya.Layout()
layout.technology_name = "sg13g2"
device_cell = layout.create_cell(device, "SG13_dev", values)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
top.flatten(True)

options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(name + ".gds", options)
